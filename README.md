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
                 +--- tapdiv -------+    18 equal rppd units, 49/55
                 |     | tap        |
   comparator:  det   held tap on 1.9 pF returned to rep
                stage 1, offset stored at its output, stages 2 and 3,
                their offset stored at the StrongARM's inputs, StrongARM
                 |
                cmp -> prephase_cal -> att_q, trims, cal_en, wake, nulling, hold, range, latch
```

The matching inductors L1 to L7 and the port returns Lin and Lout (1.7 nH to VSS, which hold the line at 0 V when the ports are AC-coupled) are lumped models with Q = 10 at 20 GHz and sit outside the core. A 5 pF cap between L7 and RFOUT keeps the DC that the through states rectify at 0 dBm off RFOUT, where the held detector gate would read it as envelope.

## Results

All figures come from the schematics (leaf cells netlisted from xschem, estimated wire loads), none from an extracted layout or the model, which do not exist yet. The RF rows hold both Pi trims at code 4, the power-up code. Other codes change the phase error, and the codes that calibration leaves have not been run. Run P is `.ci/run` on a clean clone of commit 6e7765a with an empty HOME, on an 8-core machine (AMD EPYC), every bench at every corner and mismatch sample of the configuration. Later commits change documents, comments and `signoff/pending` only. Earlier runs are in `doc/history.md`.

| Row | Limit | Result in run P | Corners |
|---|---|---|---|
| insertion_loss | at most 12 dB | 6.61 (ff_cold) to 8.46 dB (ss_hot), 7.23 dB at tt | all four |
| phase_error | at most 5 deg (stretch 3) | 0.87 to 1.53 deg | all four |
| return_loss_in | at least 10 dB | 17.39 to 19.18 dB | all four |
| return_loss_out | at least 10 dB | 11.09 (ff_cold) to 13.00 dB | all four |
| trim_margin | at least 0.15 dB | 0.28 (ss_hot) to 1.22 dB | all four |
| small_bits (own row) | at most 0.1 dB | 0.030 to 0.075 dB | all four |
| p1db | at least 5 dBm | 8.93 dBm | tt |
| detector_envelope | at least 12 mV | 15.30 (ss_hot) to 32.00 mV, 18.54 mV at tt | all four |
| detector_settling | at most 10 ns | 12 (tt), 14 (ss_hot), 13 (ss_cold), 9 ns (ff_cold), unmet | all four |
| divider_ratio | 0.889 to 0.893 | 0.89097 to 0.89218 | all four |
| divider_ratio_mismatch | 0.889 to 0.893 | 0.89054 to 0.89157 | tt, 10 samples |
| comparator_noise | at most 100 uV | 70.9 (ss_cold) to 99.8 uV (ss_hot), 85.2 uV at tt (estimate from .noise and kT/C) | all four |
| comparator_resolution | at most 410 uV | 20.4 to 371.1 uV, but the 8 dB search at ff_cold disagrees with its trip point, unmet | all four, both searches |
| comparator_resolution_mismatch | at most 410 uV | 66.2 to 306.1 uV in three samples, two disagree with their trip point, unmet | tt, 5 samples |
| supply_dip (own row) | at most 100 uV | worse search 43.8 (tt), 55.8 (ss_hot), 89.9 (ss_cold), 59.0 uV (ff_cold) | all four, both searches |
| line_kick (own row) | at most 100 uV | 0.6 to 15.0 uV | all four |
| trim16 | at most 0.5 dB | 0.093 (tt), 0.278 (ss_hot, code 7 where 6 is nearest), 0.054 (ss_cold), 0.023 dB (ff_cold) | all four |
| trim16_mismatch | at most 0.5 dB | 0.100, 0.003 and 0.040 dB | tt, 3 samples |
| calibration | at most 0.5 dB | 0.398 dB (trim8 on code 4, the nearest, trim16 on code 5 where 4 is nearest) | tt |
| calibration_ss_cold (own row) | at most 0.5 dB | 0.134 dB (trim8 on code 3 and trim16 on code 4, both the nearest) | ss_cold |
| calibration_power | at most 1 mW | 0.780 mW | tt |
| model and logic rows | | not built yet | |

The comparator's resolution misses come from the StrongARM's kickback. Its inputs sit on 40 fF storage caps, less than the gate capacitance of its own input devices, and in some corners and samples the latch edge turns a decided input of tens of millivolts around. The rows stand in `signoff/pending` with their attempts.

The benches also print the figures that the plan budgets (run P). The detector bench runs every transient from power-down with the sequence's Wake.

| Budget | Limit | Run P (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|
| decision noise, 16 dB search | 1.5% of E aim, 2.5% limit | 2.20%, 2.64%, 1.35%, 1.77%, against E at the Ref level of -22.8, -23.8, -23.4 and -22.4 dBm at RFOUT |
| decision noise, 8 dB search | the same | 1.90%, 2.29%, 1.35%, 1.86% |
| first decision's offset after Wake from power-down | 41 uV | 272.4, 280.4, 83.2, 130.5 uV (16 dB search), 280.7, 286.8, 85.9, 134.3 uV (8 dB search) |
| preamplifier gain at the largest null input | at least 50 | 100.9, 59.2, 139.3, 165.5, and 75.7 to 101.9 in the samples |
| storage pole with the clamps on | five time constants in 10 ns | 1.53, 1.42, 1.02, 1.28 ns |
| law exponent | 0.9 to 1.1 | 0.910, 0.971, 0.878, 0.882 (16 dB level), 0.963, 1.121, 1.012, 0.915 (8 dB level) |
| held tap's band | under 3.7 ns | 2.28, 3.48, 2.71, 1.54 ns |
| detector current | under 400 uA | 401, 300, 270, 534 uA |
| comparator current | under 150 uA | 245.8, 192.7, 185.9, 313.2 uA |

The first decision after a Wake from power-down carries the comparator's start-up, since its vcm and nbias are still settling from cal_en at the first release. Both held gates end Wake a few millivolts above the operating point that a held Wake gives, because pload_held is still short of its reference: 6.8, 6.4, 3.3 and 5.9 mV for M3's gate and 6.8, 2.7, 3.3 and 8.0 mV for M3B's (`wake_bias16_mv`, `wake_bias8_mv`).

Noise injected at the detector's load nodes in trim16 and calibrate is an estimate from .noise, since devices are silent in a transient.

## CPU

Run P took 298.5 core-minutes and 56.2 minutes of `.ci/run` on 8 cores (AMD EPYC), alone on the machine: 125.5 core-minutes for the seven trim16 runs (17.0 to 19.2 minutes each), 58.2 for calibrate (32.4 at tt, 25.8 at ss_cold), 67.0 for the nine comparator runs and 23.6 for the four detector runs, whose transients now include Wake from power-down. signoff started the runs in the order of the rows, and calibration_ss_cold follows the locked rows, so calibrate at ss_cold began 30 minutes into the run and set its end. The machine ran slower than in run N. `make slice` took 56.05 s on commit 30ff351 and 55.24 s on 6e7765a side by side after run P, against 36.95 s for the circuit of run N when it was run, and the comparator bench, unchanged, took 67.0 core-minutes against 54.1. The whole circuit has 191 transistors and 118 rppd, two transistors more than in run N. A trim16 run covers 380 ns of circuit and calibrate 740 ns. The slower machine of the earlier runs has not run this circuit.

## Commands

| Command | What it does |
|---|---|
| `make main` | Main job at typical: the full power-up calibration of the whole circuit from reset (mode 0, transistors), then the S-parameters of all 64 states, with their figures printed |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`. `.ci/run` calls this |
| `make test` | The project's own tests alone (measurements, bench arithmetic, logic) |
| `make accuracy` | The first decision of the calibrate transient at CI's solver settings and again at half the time step and reltol 1e-4 or a tenth of CI's, whichever is tighter, which must agree within 41 uV at the latch (about 45 minutes of CPU, outside CI) |
| `make slice` | The CPU of reset and the first 10 ns of Wake of the whole circuit at typical, with the machine and the device count, to compare two commits side by side on one machine (outside CI) |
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

The search runs the 8 dB bit first and then the 16 dB bit, 36 clocks each, so a full calibration takes 72 clocks (720 ns at 100 MHz). Each search starts with Wake, which biases the detector's input device for that search: `range` turns on the cascode of M3B in the 8 dB search and of M3 in the 16 dB search, and parks the other device's gate. Wake ties the gate in use to the top of the shared load, so the device settles as a diode at its own current, and the gate is held from then on. M3B's small gate takes a complementary switch, since an nMOS alone passes top only up to about VDD less its threshold, below M3B's bias of 0.52 V at ss_cold. Both coupling caps hang on RFOUT in every state, so `range` does not move the port. Three decisions follow, MSB first, each of Null (all bits on), Ref (the smaller bits) and Test (the bit under search). In Test, arm a of the Pi under search takes the trial code and arm b one code less, so the search rounds to the nearest code.

| Step | Clocks | att_q | wake | nulling | hold | latch |
|---|---|---|---|---|---|---|
| Wake | 4 | 63 | 1 | 1 | 0 | 0 |
| Null | 6 in the first decision of a search, 4 after | 63 | 0 | 1, falls 5 ns before Ref | rises 15 ns before Ref | falls 5 ns into Null |
| Ref | 3 | 15 (8 dB search) or 31 (16 dB search) | 0 | 0 | falls as Ref starts, rises 5 ns before Test | 0 |
| Test | 3 | 16 or 32 | 0 | 0 | 1, falls as the next step starts | rises 25 ns into Test |

`hold` high opens the tap's hold switch. Each ordered pair of controls changes on different clock edges:
- The hold opens at the falling edge 1.5 clocks before Ref, and the clamps on the offset storage stay on for 10 ns more, so the preamplifier carries the hold switch's pedestal into the storage capacitors, whose pole is under 2 ns.
- `nulling` falls at the falling edge half a clock before Ref, and the hold tracks again at the rising edge that starts Ref, half a clock after the clamps release.
- The hold tracks the Ref level for 25 ns and opens again at the falling edge before Test, at nearly the same voltage, so the pedestal cancels.
- `latch` rises at the falling edge in the third Test clock, 25 ns into Test, and stays high until the falling edge half a clock into the next step. The StrongARM holds its decision across the rising edge where the logic reads `cmp`.

The first Null of each search lasts two clocks more than the others, because the front end's recovery from Wake otherwise left 108 to 156 uV in the first decision. That was read with the comparator already biased. From power-down the first decision also carries the comparator's start-up, 83 to 287 uV over the corners, which stands in `signoff/pending`. `range` is high through the 8 dB search. Every control edge comes from a clock edge through flip-flops of `prephase_cal`. If CLK stops within half a clock after BUSY falls, `latch` stays high until the next reset. That case has not been simulated.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bt05, bt1, bt2, bt4, pi8, pi16, swdrv, trimdrv, detector, tapdiv, comparator |
| `spice/` | Levels above: the chain with its inductors, the analog top |
| `rtl/` | `prephase_cal.sv`, the calibration logic |
| `benches/` | ngspice decks and Tcl command benches |
| `scripts/` | Measurement arithmetic shared by the benches |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | The project's tests and their inputs (`cases/`) |
| `doc/` | Design review table, design failures and earlier runs |
