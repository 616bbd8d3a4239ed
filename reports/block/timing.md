# Timing of the routed shared bus

Written by `make block` (flow/sta.tcl) at commit 4d53137, from the routed netlist with the parasitics that OpenROAD extracted and `flow/bus8.sdc`: a 10 ns clock on `clk`, propagated through the routed clock net, 2 ns of input and output delay against it, inputs driven by `evf16__inv_4` and 20 fF on each output.

| corner | Liberty | check | kind | worst path | slack (ns) |
| --- | --- | --- | --- | --- | --- |
| tt | `evf16__tt_025C_1v80.lib` | setup | input to register | `d1[2]` to `_036_/D` | 8.221 |
| tt | `evf16__tt_025C_1v80.lib` | setup | register to output | `_061_/Q` to `rdata[7]` | 6.619 |
| tt | `evf16__tt_025C_1v80.lib` | setup | input to output | `sel` to `rdata[7]` | 5.569 |
| tt | `evf16__tt_025C_1v80.lib` | hold | input to register | `d1[4]` to `_038_/D` | 1.624 |
| tt | `evf16__tt_025C_1v80.lib` | hold | register to output | `_029_/Q` to `rdata[3]` | 2.813 |
| tt | `evf16__tt_025C_1v80.lib` | hold | input to output | `sel` to `rdata[4]` | 4.273 |
| ss | `evf16__ss_100C_1v60.lib` | setup | input to register | `d1[2]` to `_036_/D` | 8.287 |
| ss | `evf16__ss_100C_1v60.lib` | setup | register to output | `_061_/Q` to `rdata[7]` | 6.034 |
| ss | `evf16__ss_100C_1v60.lib` | setup | input to output | `sel` to `rdata[7]` | 5.392 |
| ss | `evf16__ss_100C_1v60.lib` | hold | input to register | `d1[4]` to `_038_/D` | 1.479 |
| ss | `evf16__ss_100C_1v60.lib` | hold | register to output | `_029_/Q` to `rdata[3]` | 3.176 |
| ss | `evf16__ss_100C_1v60.lib` | hold | input to output | `sel` to `rdata[4]` | 4.402 |

| cell | count |
| --- | --- |
| `evf16__dfxtp_4` | 36 |
| `evf16__ebufn_8` | 16 |
| `evf16__einvp_8` | 16 |
| `evf16__fill_1` | 1266 |
| `evf16__inv_4` | 26 |
| `evf16__mux2i_4` | 8 |
| `evf16__tap_2` | 45 |

## Worst path of all, setup at tt

```
Startpoint: sel (input port clocked by clk)
Endpoint: rdata[7] (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: tt

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
   2.000    2.000 ^ input external delay
   0.183    2.183 ^ sel (in)
   0.196    2.380 ^ _077_/Y (evf16__mux2i_4)
   0.051    2.431 v _076_/Y (evf16__inv_4)
   0.000    2.431 v rdata[7] (out)
            2.431   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (propagated)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -2.431   data arrival time
-----------------------------------------------------------
            5.569   slack (MET)
```

## Worst path of all, hold at tt

```
Startpoint: d1[4] (input port clocked by clk)
Endpoint: _038_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
Corner: tt

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
   2.000    2.000 v input external delay
   0.005    2.005 v d1[4] (in)
   0.000    2.005 v _038_/D (evf16__dfxtp_4)
            2.005   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.309    0.309   clock network delay (propagated)
   0.000    0.309   clock reconvergence pessimism
            0.309 ^ _038_/CLK (evf16__dfxtp_4)
   0.073    0.381   library hold time
            0.381   data required time
-----------------------------------------------------------
            0.381   data required time
           -2.005   data arrival time
-----------------------------------------------------------
            1.624   slack (MET)
```

## Clock latency at tt

```
Clock clk
rise -> rise
    min     max
  0.000   0.000 source latency
  0.286         network latency _028_/CLK
          0.309 network latency _053_/CLK
---------------
  0.286   0.309 latency
          0.023 skew

fall -> fall
    min     max
  0.000   0.000 source latency
  0.150         network latency _028_/CLK
          0.173 network latency _053_/CLK
---------------
  0.150   0.173 latency
          0.023 skew
```

## Worst path of all, setup at ss

```
Startpoint: sel (input port clocked by clk)
Endpoint: rdata[7] (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: ss

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
   2.000    2.000 ^ input external delay
   0.234    2.234 ^ sel (in)
   0.291    2.525 ^ _077_/Y (evf16__mux2i_4)
   0.083    2.608 v _076_/Y (evf16__inv_4)
   0.000    2.608 v rdata[7] (out)
            2.608   data arrival time

  10.000   10.000   clock clk (rise edge)
   0.000   10.000   clock network delay (propagated)
   0.000   10.000   clock reconvergence pessimism
  -2.000    8.000   output external delay
            8.000   data required time
-----------------------------------------------------------
            8.000   data required time
           -2.608   data arrival time
-----------------------------------------------------------
            5.392   slack (MET)
```

## Worst path of all, hold at ss

```
Startpoint: d1[4] (input port clocked by clk)
Endpoint: _038_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
Corner: ss

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.000    0.000   clock network delay (propagated)
   2.000    2.000 v input external delay
   0.008    2.008 v d1[4] (in)
   0.000    2.008 v _038_/D (evf16__dfxtp_4)
            2.008   data arrival time

   0.000    0.000   clock clk (rise edge)
   0.392    0.392   clock network delay (propagated)
   0.000    0.392   clock reconvergence pessimism
            0.392 ^ _038_/CLK (evf16__dfxtp_4)
   0.138    0.529   library hold time
            0.529   data required time
-----------------------------------------------------------
            0.529   data required time
           -2.008   data arrival time
-----------------------------------------------------------
            1.479   slack (MET)
```

## Clock latency at ss

```
Clock clk
rise -> rise
    min     max
  0.000   0.000 source latency
  0.369         network latency _028_/CLK
          0.392 network latency _053_/CLK
---------------
  0.369   0.392 latency
          0.023 skew

fall -> fall
    min     max
  0.000   0.000 source latency
  0.230         network latency _028_/CLK
          0.253 network latency _053_/CLK
---------------
  0.230   0.253 latency
          0.023 skew
```
