* evf16 offstate: current into Z of each disabled three-state cell
*
* Every disabled cell is held in all four states of A and Z. The data device
* that A turns off hides the enable device in series with it, so a leaking
* enable device shows in only two of the four states. A current is positive
* where it enters the cell at Z, and the figure is the largest magnitude.

* einvp_8 with TE low
xeinvp_8_a0_z0 0 0 0 0 vdd vdd einvp_8_a0_z0 evf16__einvp_8
xeinvp_8_a1_z0 vdd 0 0 0 vdd vdd einvp_8_a1_z0 evf16__einvp_8
xeinvp_8_a0_z1 0 0 0 0 vdd vdd einvp_8_a0_z1 evf16__einvp_8
xeinvp_8_a1_z1 vdd 0 0 0 vdd vdd einvp_8_a1_z1 evf16__einvp_8
veinvp_8_a0_z0 einvp_8_a0_z0 0 0
veinvp_8_a1_z0 einvp_8_a1_z0 0 0
veinvp_8_a0_z1 einvp_8_a0_z1 0 {vdd}
veinvp_8_a1_z1 einvp_8_a1_z1 0 {vdd}

* ebufn_8 with TE_B high
xebufn_8_a0_z0 0 vdd 0 0 vdd vdd ebufn_8_a0_z0 evf16__ebufn_8
xebufn_8_a1_z0 vdd vdd 0 0 vdd vdd ebufn_8_a1_z0 evf16__ebufn_8
xebufn_8_a0_z1 0 vdd 0 0 vdd vdd ebufn_8_a0_z1 evf16__ebufn_8
xebufn_8_a1_z1 vdd vdd 0 0 vdd vdd ebufn_8_a1_z1 evf16__ebufn_8
vebufn_8_a0_z0 ebufn_8_a0_z0 0 0
vebufn_8_a1_z0 ebufn_8_a1_z0 0 0
vebufn_8_a0_z1 ebufn_8_a0_z1 0 {vdd}
vebufn_8_a1_z1 ebufn_8_a1_z1 0 {vdd}

vvdd vdd 0 {vdd}

.control
op

* Current into Z in nA
* A source's branch current is positive from its plus node through the
* source, so the current into Z is its negative.
let einvp_8_a0_z0_na = -i(veinvp_8_a0_z0) * 1e9
let einvp_8_a1_z0_na = -i(veinvp_8_a1_z0) * 1e9
let einvp_8_a0_z1_na = -i(veinvp_8_a0_z1) * 1e9
let einvp_8_a1_z1_na = -i(veinvp_8_a1_z1) * 1e9
let ebufn_8_a0_z0_na = -i(vebufn_8_a0_z0) * 1e9
let ebufn_8_a1_z0_na = -i(vebufn_8_a1_z0) * 1e9
let ebufn_8_a0_z1_na = -i(vebufn_8_a0_z1) * 1e9
let ebufn_8_a1_z1_na = -i(vebufn_8_a1_z1) * 1e9
print einvp_8_a0_z0_na einvp_8_a1_z0_na einvp_8_a0_z1_na einvp_8_a1_z1_na
print ebufn_8_a0_z0_na ebufn_8_a1_z0_na ebufn_8_a0_z1_na ebufn_8_a1_z1_na

* Largest magnitude of each cell
let einvp_8_z_na = abs(einvp_8_a0_z0_na)
if abs(einvp_8_a1_z0_na) > einvp_8_z_na
  let einvp_8_z_na = abs(einvp_8_a1_z0_na)
end
if abs(einvp_8_a0_z1_na) > einvp_8_z_na
  let einvp_8_z_na = abs(einvp_8_a0_z1_na)
end
if abs(einvp_8_a1_z1_na) > einvp_8_z_na
  let einvp_8_z_na = abs(einvp_8_a1_z1_na)
end

let ebufn_8_z_na = abs(ebufn_8_a0_z0_na)
if abs(ebufn_8_a1_z0_na) > ebufn_8_z_na
  let ebufn_8_z_na = abs(ebufn_8_a1_z0_na)
end
if abs(ebufn_8_a0_z1_na) > ebufn_8_z_na
  let ebufn_8_z_na = abs(ebufn_8_a0_z1_na)
end
if abs(ebufn_8_a1_z1_na) > ebufn_8_z_na
  let ebufn_8_z_na = abs(ebufn_8_a1_z1_na)
end
print einvp_8_z_na ebufn_8_z_na
.endc
.end
