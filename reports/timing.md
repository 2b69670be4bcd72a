# Balanced timing: CLK->Q rise and fall, Eq. 2 delay, power, Eq. 3 PDAP

Written by `char/timing.py` (`make timing`). One ngspice bench per corner holds every flip-flop side by side, each with its own clock, data, supply and 5 fF load: our cells from their Magic R+C extraction, sky130_fd_sc_hd__dfxtp_1 from the kit netlist (pre-layout: no junction areas, so not directly comparable with an extraction; its kit Liberty value is given too).

- Clock: linear ramp, 20-80 % time 50 ps (the Liberty slew index 0.05 ns); load 5 fF; delays 50 % CLK to 50 % Q, at the cell's active edge.
- Eq. 2: delay = (rise + fall) / 2. Power as the HRLPFF paper defines it: (dynamic + static) / 2, dynamic = mean supply power over 4 cycles of a 100 MHz clock with D toggling every cycle (Q toggles every cycle), static = mean over the 8 (CLK, D, Q) states held 20 us each.
- Eq. 3: PDAP = delay x power x area, here in ps x uW x um2.
- Liberty column: our char/lib tables (kit Liberty for dfxtp_1) interpolated at the same slew and load; for our cells it must agree with the bench within 2 %.

## tt (tt_025C_1v80)

| cell | edge | rise (ps) | fall (ps) | abs(rise - fall) (ps) | Eq. 2 delay (ps) | dynamic (uW) | static (nW) | power (uW) | area (um2) | PDAP (ps uW um2) | Liberty rise / fall (ps) | Liberty vs bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__tgff_1 | rising | 394.3 | 426.5 | 32.2 | 410.4 | 9.908 | 0.021 | 4.954 | 25.02 | 50876 | 394.3 / 426.5 | 0.01 % |
| sky130_fd_sc_hd__dfxtp_1 | rising | 219.2 | 187.3 | 31.9 | 203.3 | 4.750 | 0.016 | 2.375 | 20.02 | 9665 | 316.2 / 302.4 (kit) | - |

## ss (ss_100C_1v60)

| cell | edge | rise (ps) | fall (ps) | abs(rise - fall) (ps) | Eq. 2 delay (ps) | dynamic (uW) | static (nW) | power (uW) | area (um2) | PDAP (ps uW um2) | Liberty rise / fall (ps) | Liberty vs bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| stoicell__tgff_1 | rising | 606.6 | 713.2 | 106.6 | 659.9 | 7.909 | 0.038 | 3.955 | 25.02 | 65303 | 606.6 / 713.2 | 0.00 % |
| sky130_fd_sc_hd__dfxtp_1 | rising | 346.7 | 296.2 | 50.6 | 321.4 | 3.704 | 0.013 | 1.852 | 20.02 | 11917 | 639.6 / 582.4 (kit) | - |

## Acceptance

hrlpffb_1 better balanced than hrlpff_1 (|rise - fall|):
- tt: pending (stoicell__hrlpff_1 and stoicell__hrlpffb_1 not characterized yet)
- ss: pending (stoicell__hrlpff_1 and stoicell__hrlpffb_1 not characterized yet)

Liberty agreement (within 2 %): PASS
