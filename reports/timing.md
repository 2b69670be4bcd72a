# Balanced timing: CLK->Q rise and fall, Eq. 2 delay, power, Eq. 3 PDAP

Written by `char/timing.py` (`make timing`). One ngspice bench per corner holds every flip-flop side by side, each with its own clock, data, supply and 5 fF load: our cells from their Magic R+C extraction, sky130_fd_sc_hd__dfxtp_1 from the kit netlist (pre-layout: no junction areas, so not directly comparable with an extraction; its kit Liberty value is given too).

- Clock: linear ramp, 20-80 % time 50 ps (the Liberty slew index 0.05 ns); load 5 fF; delays 50 % CLK to 50 % Q, at the cell's active edge.
- Eq. 2: delay = (rise + fall) / 2. Power as the HRLPFF paper defines it: (dynamic + static) / 2, dynamic = mean supply power over 4 cycles of a 100 MHz clock with D toggling every cycle (Q toggles every cycle), static = mean over the 8 (CLK, D, Q) states held 20 us each.
- Eq. 3: PDAP = delay x power x area, here in ps x uW x um2.
- Liberty column: our char/lib tables (kit Liberty for dfxtp_1) interpolated at the same slew and load; for our cells it must agree with the bench within 2 %.

## tt (tt_025C_1v80)

| cell | edge | rise (ps) | fall (ps) | abs(rise - fall) (ps) | Eq. 2 delay (ps) | dynamic (uW) | static (nW) | power (uW) | area (um2) | PDAP (ps uW um2) | Liberty rise / fall (ps) | Liberty vs bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | rising | 273.9 | 463.2 | 189.3 | 368.5 | 29.146 | 0.021 | 14.573 | 52.55 | 282237 | 273.6 / 463.2 | 0.10 % |
| stoicell__drrhff_1 | rising | 781.1 | 353.7 | 427.4 | 567.4 | 11.453 | 0.035 | 5.726 | 50.05 | 162608 | 781.2 / 353.7 | 0.02 % |
| stoicell__hrlpff_1 | falling | 463.7 | 608.6 | 144.9 | 536.2 | 20.170 | 0.052 | 10.085 | 80.08 | 432994 | 463.7 / 606.7 | 0.31 % |
| stoicell__hrlpffb_1 | falling | 478.5 | 477.0 | 1.4 | 477.8 | 20.372 | 0.053 | 10.186 | 80.08 | 389684 | 478.5 / 472.9 | 0.86 % |
| stoicell__tgff_1 | rising | 400.5 | 428.7 | 28.2 | 414.6 | 9.874 | 0.021 | 4.937 | 25.02 | 51222 | 400.5 / 428.7 | 0.00 % |
| stoicell__tmrff_1 | rising | 946.0 | 838.4 | 107.6 | 892.2 | 29.205 | 0.085 | 14.603 | 80.08 | 1043290 | 952.6 / 838.2 | 0.70 % |
| sky130_fd_sc_hd__dfxtp_1 | rising | 219.3 | 187.3 | 32.0 | 203.3 | 4.750 | 0.016 | 2.375 | 20.02 | 9666 | 316.2 / 302.4 (kit) | - |

## ss (ss_100C_1v60)

| cell | edge | rise (ps) | fall (ps) | abs(rise - fall) (ps) | Eq. 2 delay (ps) | dynamic (uW) | static (nW) | power (uW) | area (um2) | PDAP (ps uW um2) | Liberty rise / fall (ps) | Liberty vs bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__diceff_1 | rising | 444.4 | 745.6 | 301.2 | 595.0 | 24.587 | 0.053 | 12.293 | 52.55 | 384389 | 444.0 / 745.6 | 0.10 % |
| stoicell__drrhff_1 | rising | 1329.7 | 602.7 | 726.9 | 966.2 | 9.060 | 0.052 | 4.530 | 50.05 | 219055 | 1330.7 / 602.7 | 0.08 % |
| stoicell__hrlpff_1 | falling | 680.5 | 962.0 | 281.5 | 821.2 | 15.901 | 0.059 | 7.951 | 80.08 | 522855 | 678.0 / 959.4 | 0.36 % |
| stoicell__hrlpffb_1 | falling | 702.4 | 746.5 | 44.2 | 724.5 | 16.124 | 0.074 | 8.062 | 80.08 | 467705 | 698.8 / 740.4 | 0.82 % |
| stoicell__tgff_1 | rising | 614.4 | 715.7 | 101.3 | 665.1 | 7.889 | 0.038 | 3.945 | 25.02 | 65649 | 614.4 / 715.7 | 0.00 % |
| stoicell__tmrff_1 | rising | 1576.7 | 1413.2 | 163.5 | 1495.0 | 23.185 | 0.084 | 11.593 | 80.08 | 1387770 | 1576.7 / 1413.3 | 0.00 % |
| sky130_fd_sc_hd__dfxtp_1 | rising | 346.7 | 296.2 | 50.5 | 321.4 | 3.704 | 0.014 | 1.852 | 20.02 | 11916 | 639.6 / 582.4 (kit) | - |

## Acceptance

hrlpffb_1 better balanced than hrlpff_1 (|rise - fall|):
- tt: |rise - fall| stoicell__hrlpffb_1 1.4 ps, stoicell__hrlpff_1 144.9 ps: PASS
- ss: |rise - fall| stoicell__hrlpffb_1 44.2 ps, stoicell__hrlpff_1 281.5 ps: PASS

Liberty agreement (within 2 %): PASS
