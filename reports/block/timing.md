# Timing of the routed shared bus

Written by `make block` (flow/sta.tcl) at commit 5a50639-dirty, from the routed netlist with the parasitics that OpenROAD extracted and `flow/bus8.sdc`: a 10 ns virtual clock on every port, 2 ns of input and output delay, inputs driven by `evf16__inv_4` and 20 fF on each output.

| corner | Liberty | worst path | slack (ns) |
| --- | --- | --- | --- |
| tt | `evf16__tt_025C_1v80.lib` | `en3` to `rdata[5]` | 5.360 |
| ss | `evf16__ss_100C_1v60.lib` | `en2` to `rdata[4]` | 5.099 |

| cell | count |
| --- | --- |
| `evf16__ebufn_8` | 16 |
| `evf16__einvp_8` | 16 |
| `evf16__fill_1` | 554 |
| `evf16__inv_4` | 26 |
| `evf16__mux2i_4` | 8 |
| `evf16__tap_2` | 21 |

## Worst path at tt

```
Startpoint: en3 (input port clocked by vclk)
Endpoint: rdata[5] (output port clocked by vclk)
Path Group: vclk
Path Type: max
Corner: tt

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock vclk (rise edge)
   0.000    0.000   clock network delay (ideal)
   2.000    2.000 ^ input external delay
   0.164    2.164 ^ en3 (in)
   0.298    2.461 ^ drive[5].source3/Z (evf16__einvp_8)
   0.109    2.570 v _37_/Y (evf16__mux2i_4)
   0.069    2.640 ^ _36_/Y (evf16__inv_4)
   0.001    2.640 ^ rdata[5] (out)
            2.640   data arrival time

  10.000   10.000   clock vclk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -2.640   data arrival time
-----------------------------------------------------------
            5.360   slack (MET)
```

## Worst path at ss

```
Startpoint: en2 (input port clocked by vclk)
Endpoint: rdata[4] (output port clocked by vclk)
Path Group: vclk
Path Type: max
Corner: ss

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock vclk (rise edge)
   0.000    0.000   clock network delay (ideal)
   2.000    2.000 ^ input external delay
   0.207    2.207 ^ en2 (in)
   0.426    2.633 ^ drive[4].source2/Z (evf16__einvp_8)
   0.168    2.801 v _35_/Y (evf16__mux2i_4)
   0.099    2.900 ^ _34_/Y (evf16__inv_4)
   0.000    2.901 ^ rdata[4] (out)
            2.901   data arrival time

  10.000   10.000   clock vclk (rise edge)
   0.000   10.000   clock network delay (ideal)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -2.901   data arrival time
-----------------------------------------------------------
            5.099   slack (MET)
```
