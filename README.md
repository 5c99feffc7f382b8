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

All figures come from the schematics (leaf cells netlisted from xschem, estimated wire loads), none from an extracted layout or the model, which do not exist yet. Run I is `.ci/run` on a clean clone of commit 411a653 with an empty HOME, the circuit of this commit: every bench at every corner and mismatch sample of the configuration. Runs F, G and H were the same on the circuit before it (commits 87e02a0, 98c7611 and 5a69df9, identical figures), whose comparator held its clamps with its own latch and delay chain, whose trim bits had two-stage drivers and whose Ref lasted four clocks. Run I gave the RF rows, the detector's rows and budgets and the supply dip as run F did. The mismatch samples of the comparator, divider and trim16 are other draws in run I, since ngspice draws in netlist order and the comparator lost 28 transistors. Earlier runs named in `doc/failures.md` and `doc/design_review.rst`: run C is `signoff sim` of each bench on commit 7b98748, run D trim16 at tt and ss_cold on commit 63ab06d, and run E `.ci/run` on a clean clone of commit 37b8c53, whose detector still carried the range shunt.

| Row | Limit | Result | Corners | Run |
|---|---|---|---|---|
| insertion_loss | at most 12 dB | 6.47 (ff_cold) to 8.43 dB (ss_hot), 7.14 dB at tt | tt, ss_hot, ss_cold, ff_cold | I, sparam |
| phase_error | at most 5 deg (stretch 3) | 0.67 to 1.42 deg | all four | I, sparam |
| return_loss_in | at least 10 dB | 17.57 to 19.50 dB | all four | I, sparam |
| return_loss_out | at least 10 dB | 14.45 (ff_cold) to 17.45 dB | all four | I, sparam |
| trim_margin | at least 0.15 dB | 0.26 (ss_hot) to 1.16 dB | all four | I, sparam |
| small_bits (own row) | at most 0.1 dB | 0.003 to 0.068 dB | all four | I, sparam |
| p1db | at least 5 dBm | 9.00 dBm | tt | I, p1db |
| detector_envelope | at least 12 mV | 16.85 (ss_hot) to 30.39 mV, 20.89 mV at tt | all four | I, detector |
| detector_settling | at most 10 ns | 13 (tt), 15 (ss_hot), 14 (ss_cold), 10 ns (ff_cold), unmet | all four | I, detector |
| divider_ratio | 0.889 to 0.893 | 0.89108 to 0.89166 | all four | I, divider |
| divider_ratio_mismatch | 0.889 to 0.893 | 0.89118 to 0.89273 | tt, 10 samples | I, divider |
| comparator_noise | at most 100 uV | 67.7 to 97.4 uV (estimate from .noise and kT/C) | all four | I, comparator |
| comparator_resolution | at most 410 uV | 15.8 (ss_hot) to 395.5 uV (ff_cold), 198.6 uV at tt | all four | I, comparator |
| comparator_resolution_mismatch | at most 410 uV | 163.9 to 443.5 uV, one sample unmet | tt, 5 samples | I, comparator |
| supply_dip (own row) | at most 100 uV | 49.4 to 83.6 uV | all four | I, supply |
| line_kick (own row) | at most 100 uV | 1.5 to 13.5 uV | all four | I, linekick |
| trim16 | at most 0.5 dB | 0.111 (tt), 0.255 (ss_hot), 0.216 (ss_cold), 0.023 dB (ff_cold) | all four | I, trim16 |
| trim16_mismatch | at most 0.5 dB | 0.082, 0.334 and 0.057 dB | tt, 3 samples | I, trim16 |
| calibration | at most 0.5 dB | 0.175 dB (trim8 on code 3 at 7.83 dB, one below the nearest, and trim16 on code 4 at 16.11 dB, the nearest) | tt | I, calibrate |
| calibration_power | at most 1 mW | 0.636 mW | tt | I, calibrate |
| model and logic rows | | not built yet | | |

In run I the 8 dB search decided 0 1 1 and the 16 dB search 1 0 0. The 8 dB search's first trial (codes 4 and 3 on the two arms) lies 0.02 dB under 8 dB, within the decision noise of the threshold, and rejecting it leaves code 3, 0.17 dB under 8 dB where code 4 is 0.13 dB over, as in run F. The 16 dB search, judged against the trimmed 8 dB bit plus the small bits, kept code 4, where run F kept code 3.

The detector bench also prints the figures that the plan budgets (runs F and I alike): the decision noise is 3.10% of E at tt, 3.41% at ss_hot, 1.99% at ss_cold and 2.34% at ff_cold against the 2.5% held; the law exponents are 0.890 to 1.036 at the 16 dB level and 0.948 to 1.140 at the 8 dB level; E at the 8 dB level, -19 dBm on the 8 dB search's own device, is 24.1 mV at tt; detector, replica and followers draw 263 to 530 uA. The comparator draws 94.0 to 151.0 uA (run I). Those not met stand in `signoff/pending`. Noise injected at the detector's load nodes in trim16 and calibrate is an estimate from .noise, since devices are silent in a transient.

The long transients run trapezoidal steps at reltol 2e-3 with a 2.5 ps cap. `make accuracy` on commit 411a653 reran the first decision of the calibrate transient at tt at reltol 1e-4 with a 1.25 ps cap: the preamplifier's input difference at the latch was -6240.09 uV at CI's settings and -6274.65 uV at the tighter ones, 34.56 uV apart against the 41 uV allowed, and both decided 0. The two runs took 759 s and 930 s of CPU, beside one other ngspice run. On the circuit before it (commit 87e02a0) the same check read -4937.57 and -4974.80 uV, 37.23 uV apart.

Rows still open, with their reasons, are in `signoff/pending`, which CI prints, and CI prints the CPU time of every bench run. In run I the benches took 307 core-minutes: 175 for the seven trim16 runs (24.0 to 26.3 minutes each, against 20), 49 for calibrate (against 45), 45 for the nine comparator runs, 13 for the four detector runs and 11 for the fourteen divider runs; the sign-off's spec check took 3202 s on 8 cores and the whole of `.ci/run` 56 minutes. Runs G and H took 285 and 360 core-minutes for the circuit before it, which had 270 transistors in the whole circuit against 218 and ran 415 ns a trim16 run against 360. The same work takes up to half as much CPU again from one run to the next, and not only with the machine's own load: trim16 at tt on commit 411a653 took 974 s (16.2 minutes) beside one other ngspice run, 1553 s in run I, and 1470 s in run J, a `.ci/run` of commit 46373c1 pinned to two cores with taskset, where two benches ran at a time (its ss_hot and ss_cold runs took 1416 s and 1327 s; run J was stopped during the trim16 runs, so it gives no verdict and no total). Run K, `.ci/run` on a clean clone of commit 5ec4e92 with an empty HOME (the same circuit; only the noise deck's code was rewritten, to the same deck), gave every figure of the table as run I did and took 339.5 core-minutes: trim16 26.0 to 29.0 minutes a run, calibrate 53.2, the spec check 3476 s and the whole of `.ci/run` about 62 minutes, over the 60 allowed. The sign-offs of runs I and K are open on the rows of `signoff/pending` alone.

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

The search runs the 8 dB bit first and then the 16 dB bit, 34 clocks each, so a full calibration takes 68 clocks (680 ns at 100 MHz). Each search starts with Wake, which biases the detector's input device for that search: `range` turns on the cascode of M3B in the 8 dB search and of M3 in the 16 dB search, and parks the other device's gate. Both coupling caps hang on RFOUT in every state, so `range` does not move the port. Three decisions follow, MSB first, each of Null (all bits on), Ref (the smaller bits) and Test (the bit under search). In Test, arm a of the Pi under search takes the trial code and arm b one code less, so the search rounds to the nearest code.

| Step | Clocks | att_q | wake | nulling | hold |
|---|---|---|---|---|---|
| Wake | 4 | 63 | 1 | 1 | 0 |
| Null | 4 | 63 | 0 | 1, falls 5 ns before Ref | 1 from 15 ns to 5 ns before Ref |
| Ref | 3 | 15 (8 dB search) or 31 (16 dB search) | 0 | 0 | 1 from 5 ns before Test |
| Test | 3 | 16 or 32 | 0 | 0 | 1 |

`hold` high opens the tap's hold switch. In Null the hold opens at a falling clock edge, 15 ns before Ref, while `nulling` keeps the clamps on the offset storage on for 10 ns more, so the preamplifier carries the switch's pedestal into the storage capacitors. `nulling` and `hold` then fall at the same falling edge, 5 ns before Ref; the clamps are two gates from `nulling` and the hold switch nine from `hold`, so the clamps release first and the pedestal is stored with the preamplifier's offset. Ref lasts three clocks, so the hold tracks the Ref level for 25 ns, as det has 25 ns in Test. The hold opens again at the falling edge before Test, at nearly the same voltage, and the pedestal cancels. `latch` rises at the falling edge in the third Test clock, 25 ns into Test, and falls at the next rising edge, where the logic reads `cmp`. `range` is high through the 8 dB search. Every control edge comes from a clock edge through flip-flops of `prephase_cal`.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bt05, bt1, bt2, bt4, pi8, pi16, swdrv, trimdrv, detector, tapdiv, comparator |
| `spice/` | Levels above: the chain with its inductors, the analog top |
| `rtl/` | `prephase_cal.sv`, the calibration logic |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Measurement arithmetic shared by the benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | The project's tests, their inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | Design review table and design failures |
