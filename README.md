# Prephase

Prephase is a 19 to 21 GHz, 6-bit digital step attenuator for the receive channels of a phased-array beamformer, on IHP SG13G2. Six switched resistive cells give 0 to 31.5 dB in 0.5 dB steps. Every cell carries a tail capacitor in its shunt branch, which holds the insertion phase of all 64 states within a few degrees of the reference state. At power-up an envelope detector on the output, a tap divider and an auto-zeroed comparator compare the 8 and 16 dB bits with the smaller bits, and a successive-approximation search in SystemVerilog sets the 3-bit shunt trim of each.

```
RFIN -+- L1 - pi16 - L2 - bt1 - L3 - bt4 - L4 - bt05 - L5 - pi8 - L6 - bt2 - L7 -+- RFOUT
      |                                                                         |
     Lin                                                                  Lout  |
      |                                                                     |   |
     VSS                                                                   VSS  |
                                                                                |
   detector: two common sources on one load, gates held on their coupling caps -+
             M3 for the 16 dB search, M3B coupled 5 dB down for the 8 dB search,
             picked by range at their cascodes; replica with its load cap to
             VDD, pMOS followers
                 | det              | rep
                 +--- tapdiv -------+
                 |     | tap        |
   comparator:  det   held tap on 1.9 pF returned to rep
                preamplifier, offset stored at its output, StrongARM, SR latch
                 |
                cmp -> prephase_cal -> att_q, trims, cal_en, wake, nulling, hold, range, latch
```

The matching inductors L1 to L7 and the port returns Lin and Lout (1.7 nH to VSS, which hold the line at 0 V when the ports are AC-coupled) are lumped models with Q = 10 at 20 GHz and sit outside the core. A 5 pF cap between L7 and RFOUT keeps the DC that the through states rectify at 0 dBm off RFOUT, where the held detector gate would read it as envelope.

## Results

All figures come from the schematics (leaf cells netlisted from xschem, estimated wire loads), none from an extracted layout or the model, which do not exist yet. Run C is `signoff sim` of each bench at its corners on the tree of commit 7b98748. The detector, divider, supply and comparator benches ran on the same block netlists before the 5 pF block at RFOUT was added to the chain, which they do not include. Run D is `signoff sim` of trim16 at tt and ss_cold at commit 63ab06d, whose noise deck also bleeds the detector's held pMOS bias. Run E is `.ci/run` on a clean clone of commit 37b8c53 with an empty HOME, which reproduced every figure of runs C and D except those of trim16 and calibrate that drew their noise differently.

| Row | Limit | Result | Corners | Run |
|---|---|---|---|---|
| insertion_loss | at most 12 dB | 6.42 to 8.42 dB | tt, ss_hot, ss_cold, ff_cold | C, sparam |
| phase_error | at most 5 deg (stretch 3) | 0.73 to 1.52 deg | all four | C, sparam |
| return_loss_in | at least 10 dB | 17.57 to 19.56 dB | all four | C, sparam |
| return_loss_out | at least 10 dB | 15.22 to 17.65 dB | all four | C, sparam |
| trim_margin | at least 0.15 dB | 0.25 to 1.14 dB | all four | C, sparam |
| small_bits (own row) | at most 0.1 dB | 0.009 to 0.070 dB | all four | C, sparam |
| p1db | at least 5 dBm | 9.00 dBm | tt | C, p1db |
| detector_envelope | at least 12 mV | 17.11 (ss_hot) to 30.38 mV | all four | C, detector |
| detector_settling | at most 10 ns | 12 (tt), 14 (ss_hot), 13 (ss_cold), 9 ns (ff_cold), unmet | all four | C, detector |
| divider_ratio | 0.889 to 0.893 | 0.89100 to 0.89134 | all four | C, divider |
| divider_ratio_mismatch | 0.889 to 0.893 | 0.89106 to 0.89162 | tt, 10 samples | C, divider |
| comparator_noise | at most 100 uV | 67.7 to 97.4 uV (estimate from .noise and kT/C) | all four | C, comparator |
| comparator_resolution | at most 410 uV | 33 (ss_hot) to 389 uV (ff_cold), 195 uV at tt | all four | C, comparator |
| comparator_resolution_mismatch | at most 410 uV | 183 to 419 uV, one sample unmet | tt, 5 samples | C, comparator |
| supply_dip (own row) | at most 100 uV | 59.8 to 94.3 uV | all four | C, supply |
| line_kick (own row) | at most 100 uV | 0.78 to 10.1 uV, the line within 0.17 uV of 0 V at the latch | all four | C, linekick |
| trim16 | at most 0.5 dB | 0.114 (tt), 0.251 (ss_hot, code 7 where 6 was nearest), 0.216 (ss_cold, code 5 where 4 was nearest), 0.032 dB (ff_cold) | all four | E, trim16 |
| trim16_mismatch | at most 0.5 dB | 0.401, 0.208 and 0.321 dB (one code above the nearest in each) | tt, 3 samples | E, trim16 |
| calibration | at most 0.5 dB | 0.521 dB, unmet (trim8 on code 2 at 7.53 dB and trim16 on code 2 at 15.48 dB, two below the nearest code in both); run C's noise draw gave 0.208 dB (codes 3 and 3) | tt | E and C, calibrate |
| calibration_power | at most 1 mW | 0.638 mW | tt | E, calibrate |
| model and logic rows | | not built yet | | |

The detector bench also prints the figures that the plan budgets: the decision noise is 3.00% of E at tt, 3.44% at ss_hot, 1.91% at ss_cold and 2.27% at ff_cold against the 2.5% held, the law exponents are 0.891 to 1.014 at the 16 dB level and 0.932 to 1.154 at the 8 dB level, and detector, replica and followers draw 262 to 529 uA. The comparator draws 94 to 151 uA. Those not met stand in `signoff/pending`. Noise injected at the detector's load nodes in trim16 and calibrate is an estimate from .noise, since devices are silent in a transient. Run C sized that noise before the noise deck bled the detector's held pMOS bias as well, which moved its size by 4% at tt and its time grid with it (at ss_cold that deck had no operating point). Runs D and E sized it as CI does.

The long transients run trapezoidal steps at reltol 2e-3 with a 2.5 ps cap. `make accuracy` reran the first decision of the calibrate transient (tt, run C) at reltol 1e-4 with a 1.25 ps cap: the preamplifier's input difference at the latch was -3167.56 uV at CI's settings and -3169.16 uV at the tighter ones, 1.60 uV apart against the 41 uV allowed, and both decided 0. The two runs took 812 s and 1843 s of CPU.

Rows still open, with their reasons, are in `signoff/pending`, which CI prints, and CI prints the CPU time of every bench run. In run E the benches took 391 core-minutes: 243 for the seven trim16 runs (33 to 38 minutes each), 61 for calibrate, 52 for the nine comparator runs, 11 for the fourteen divider runs and 9 for the four detector runs. Run E's sign-off failed on the calibration row alone, which stands in `signoff/pending` since; CI was not run again on the commit that added it.

## Commands

| Command | What it does |
|---|---|
| `make main` | Main job at typical: the full power-up calibration of the whole circuit from reset (mode 0, transistors, about an hour on one core), then the S-parameters of all 64 states, with their figures printed |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`. `.ci/run` calls this |
| `make test` | The project's own tests alone (measurements, bench arithmetic, logic) |
| `make accuracy` | The first decision of the calibrate transient at CI's solver settings and again at half the time step and reltol 1e-4 or a tenth of CI's, whichever is tighter, which must agree within 41 uV at the latch (about 45 minutes of CPU, outside CI) |
| `signoff sim signoff/prephase.toml BENCH --corner tt` | One bench at one corner, while designing |

Sign-off is the `signoff` command installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Tools

The project needs `signoff`, ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, xschem, Tcl 8.6, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs Tcl from Debian if it is missing and stops with a message when another of them is absent.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN, RFOUT | RF | 50 Ohm ports at 0 V DC, may be AC-coupled |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| CLK | input | 100 MHz calibration clock, may stop once BUSY is low |
| RST_N | input | calibration starts when it rises |
| MODE[1:0] | input | 0 full calibration, 1 preset trim8 and search the 16 dB bit, 2 preset both |
| ATT[5:0] | input | attenuation word, bit 0 is 0.5 dB and bit 5 is 16 dB, drives the cells without the clock once BUSY is low |
| TRIM8_IN[2:0], TRIM16_IN[2:0] | input | preset codes |
| BUSY | output | high while calibrating |
| TRIM8[2:0], TRIM16[2:0] | output | codes in use |

## Calibration

The search runs the 8 dB bit first and then the 16 dB bit, 37 clocks each, so a full calibration takes 74 clocks (740 ns at 100 MHz). Each search starts with Wake, which biases the detector's input device for that search: `range` turns on the cascode of M3B in the 8 dB search and of M3 in the 16 dB search, and parks the other device's gate. Both coupling caps hang on RFOUT in every state, so `range` does not move the port. Three decisions follow, MSB first, each of Null (all bits on), Ref (the smaller bits) and Test (the bit under search). In Test, arm a of the Pi under search takes the trial code and arm b one code less, so the search rounds to the nearest code.

| Step | Clocks | att_q | wake | nulling | hold |
|---|---|---|---|---|---|
| Wake | 4 | 63 | 1 | 1 | 0 |
| Null | 4 | 63 | 0 | 1, falls 15 ns before Ref | 1 from 15 ns to 5 ns before Ref |
| Ref | 4 | 15 (8 dB search) or 31 (16 dB search) | 0 | 0 | 1 from 5 ns before Test |
| Test | 3 | 16 or 32 | 0 | 0 | 1 |

`hold` high opens the tap's hold switch. In Null the hold opens at the falling clock edge at which `nulling` falls, while the clamps on the offset storage stay on until `hold` falls again 10 ns later. Delay stages close the switch just after the clamps release, so the switch's pedestal is stored with the preamplifier's offset. The hold opens again at the falling edge before Test, at nearly the same voltage, and the pedestal cancels. `latch` rises at the falling edge in the third Test clock, 25 ns into Test, and falls at the next rising edge, where the logic reads `cmp`. `range` is high through the 8 dB search. Every control edge comes from a clock edge through flip-flops of `prephase_cal`.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bt05, bt1, bt2, bt4, pi8, pi16, swdrv, detector, tapdiv, comparator |
| `spice/` | Levels above: the chain with its inductors, the analog top |
| `rtl/` | `prephase_cal.sv`, the calibration logic |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Measurement arithmetic shared by the benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design review table and design failures |
