# Earlier runs

The results table of the README gives the figures of the present circuit. This page keeps the runs that earlier circuits were judged by, since `doc/failures.md` and `doc/design_review.rst` name them. Every figure here comes from the schematics (leaf cells netlisted from xschem, estimated wire loads), none from an extracted layout or the model.

## Runs

| Run | What was run | Commit | Circuit |
|---|---|---|---|
| C | `signoff sim` of each bench | 7b98748 | first closed calibration path at typical |
| D | trim16 at tt and ss_cold | 63ab06d | the same, noise deck bleeding the held pMOS bias |
| E | `.ci/run` on a clean clone | 37b8c53 | detector with the range shunt on the held gate |
| F, G, H | `.ci/run` on clean clones, identical figures | 87e02a0, 98c7611, 5a69df9 | own 8 dB input device; comparator clamps held by their own latch and delay chain; two-stage trim drivers; Ref of four clocks |
| I | `.ci/run` on a clean clone, empty HOME | 411a653 | clamps released by the logic's nulling edge, one inverter per trim bit, Ref of three clocks, 218 transistors and 154 rppd |
| J | `.ci/run` of 46373c1 pinned to two cores, stopped during trim16 | 46373c1 | as run I |
| K | `.ci/run` on a clean clone, empty HOME | 5ec4e92 | as run I (the noise deck's code rewritten to the same deck) |
| L | `.ci/run` on a clean clone, empty HOME, 8 cores (AMD EPYC) | 621fb1f | the 8 dB gate's couplings scaled, comparator with stored stage 1 and a second storage pair, amended edges, first Null of six clocks, 18-unit divider; comparator bias of about 3 uA |
| M | the same | c407c45 | comparator bias at about 16 uA through an 8.4 um diode |
| N | `.ci/run` on a clean clone, empty HOME, 8 cores (AMD EPYC) | f706b34 | comparator bias diode at 6.3 um; detector bench started from the operating point of Wake |
| O | the same | 0dd6898 | as run N (documents and pending list only), the same trim16 and calibration figures, 215.7 core-minutes and 29.8 minutes |

## Figures of run I

Run I gave the RF rows, the detector's rows and budgets and the supply dip as run F did. The mismatch samples of the comparator, divider and trim16 were other draws than in run F, since ngspice draws in netlist order and the comparator had lost 28 transistors.

| Row | Limit | Run I |
|---|---|---|
| insertion_loss | at most 12 dB | 6.47 (ff_cold) to 8.43 dB (ss_hot), 7.14 dB at tt |
| phase_error | at most 5 deg | 0.67 to 1.42 deg |
| return_loss_in | at least 10 dB | 17.57 to 19.50 dB |
| return_loss_out | at least 10 dB | 14.45 to 17.45 dB |
| trim_margin | at least 0.15 dB | 0.26 to 1.16 dB |
| small_bits | at most 0.1 dB | 0.003 to 0.068 dB |
| p1db | at least 5 dBm | 9.00 dBm at tt |
| detector_envelope | at least 12 mV | 16.85 (ss_hot) to 30.39 mV, 20.89 mV at tt |
| detector_settling | at most 10 ns | 13 (tt), 15 (ss_hot), 14 (ss_cold), 10 ns (ff_cold) |
| divider_ratio | 0.889 to 0.893 | 0.89108 to 0.89166, mismatch 0.89118 to 0.89273 |
| comparator_noise | at most 100 uV | 67.7 to 97.4 uV (estimate from .noise and kT/C) |
| comparator_resolution | at most 410 uV | 15.8 to 395.5 uV, mismatch 163.9 to 443.5 uV (one sample unmet) |
| supply_dip | at most 100 uV | 49.4 to 83.6 uV, range low only |
| line_kick | at most 100 uV | 1.5 to 13.5 uV |
| trim16 | at most 0.5 dB | 0.023 to 0.255 dB, mismatch 0.057 to 0.334 dB |
| calibration | at most 0.5 dB | 0.175 dB at tt (trim8 code 3, trim16 code 4) |
| calibration_power | at most 1 mW | 0.636 mW at tt |

In run I the 8 dB search decided 0 1 1 and the 16 dB search 1 0 0. The 8 dB search's first trial lay 0.02 dB under 8 dB, within the decision noise, and rejecting it left code 3. The review of that circuit later showed that the 3 mV supply dip in every Test pulled each 8 dB decision about 0.1 dB toward the lower code, because the 8 dB input device's held gate followed VDD far harder than the replica's (finding 25 of `doc/design_review.rst`).

`make accuracy` on commit 411a653 read the preamplifier's input difference at the first latch of calibrate as -6240.09 uV at CI's settings and -6274.65 uV at reltol 1e-4 with a 1.25 ps cap, 34.56 uV apart against the 41 uV allowed. On commit 87e02a0 the same check read -4937.57 and -4974.80 uV.

## CPU of those runs

The same work took up to half as much CPU again from one run to the next, and not only with the machine's own load. We did not record the processor of these runs.

| Run | Core-minutes | trim16 a run | calibrate | spec check | `.ci/run` |
|---|---|---|---|---|---|
| G | 285 | 23 to 27 min | 43 min | 2763 s | |
| H | 360 | 24.5 to 30.9 min | 59 min | 3719 s | just over 60 min |
| I | 307 | 24.0 to 26.3 min | 49.1 min | 3202 s | 56 min |
| K | 339.5 | 26.0 to 29.0 min | 53.2 min | 3476 s | about 62 min |

Runs G and H had 270 transistors in the whole circuit and ran 415 ns a trim16 run, against 218 transistors and 360 ns from run I on. trim16 at tt on commit 411a653 took 16.2 minutes beside one other ngspice run, 25.9 minutes in run I and 24.5 minutes in run J, pinned to two cores. The review of the closed loop ran `.ci/run` on a clean clone of commit 1d2102f (the circuit of run I) on another 8-core machine, with the same figures, in 114 core-minutes and 19.5 minutes.

## Runs L and M

Run L gave SIGNOFF FAIL. Every trim16 run's first decision came out 0 (1.224 dB at ss_hot), calibrate ended on codes 1 and 1 (0.904 dB), and comparator_resolution read 959.6 uV in the 8 dB search at ss_cold. The comparator's bias was still settling at the first latch after cal_en rose (`doc/failures.md`). It took 180.5 core-minutes and 25.1 minutes of `.ci/run`. Run M, with the bias branch faster, met trim16 at every corner and sample (0.003 to 0.398 dB) and calibration (0.235 dB), but its tails ran at three quarters of their current and comparator_noise read 108.2 uV at ss_hot. The diode was narrowed to 6.3 um for run N, whose figures follow.

## Figures of run N

Run N started the detector bench from the operating point of Wake, so its first-decision offsets leave out the recovery from power-down. The 8 dB search's Wake switches were then two 0.3 um nMOS, and no row ran the full calibration at ss_cold. It took 206.7 core-minutes and 29.2 minutes of `.ci/run`.

| Row | Limit | Result in run N | Corners |
|---|---|---|---|
| insertion_loss | at most 12 dB | 6.61 (ff_cold) to 8.46 dB (ss_hot), 7.23 dB at tt | all four |
| phase_error | at most 5 deg (stretch 3) | 0.87 to 1.53 deg | all four |
| return_loss_in | at least 10 dB | 17.39 to 19.18 dB | all four |
| return_loss_out | at least 10 dB | 11.11 (ff_cold) to 13.02 dB | all four |
| trim_margin | at least 0.15 dB | 0.28 (ss_hot) to 1.22 dB | all four |
| small_bits (own row) | at most 0.1 dB | 0.030 to 0.074 dB | all four |
| p1db | at least 5 dBm | 8.93 dBm | tt |
| detector_envelope | at least 12 mV | 15.09 (ss_hot) to 27.92 mV | all four |
| detector_settling | at most 10 ns | 12 (tt), 14 (ss_hot), 13 (ss_cold), 9 ns (ff_cold), unmet | all four |
| divider_ratio | 0.889 to 0.893 | 0.89107 to 0.89143 | all four |
| divider_ratio_mismatch | 0.889 to 0.893 | 0.89059 to 0.89272 | tt, 10 samples |
| comparator_noise | at most 100 uV | 70.9 (ss_cold) to 99.8 uV (ss_hot), 85.2 uV at tt (estimate from .noise and kT/C) | all four |
| comparator_resolution | at most 410 uV | 97.2 to 371.1 uV, but the 8 dB search at ff_cold disagrees with its trip point, unmet | all four, both searches |
| comparator_resolution_mismatch | at most 410 uV | 101.4 to 243.2 uV in two samples, 438.4 uV in one, two disagree with their trip point, unmet | tt, 5 samples |
| supply_dip (own row) | at most 100 uV | worse search 44.1 (tt), 43.4 (ss_hot), 90.2 (ss_cold), 59.5 uV (ff_cold) | all four, both searches |
| line_kick (own row) | at most 100 uV | 0.6 to 10.4 uV | all four |
| trim16 | at most 0.5 dB | 0.398 (tt, code 5 where 4 is nearest), 0.048 (ss_hot), 0.054 (ss_cold), 0.023 dB (ff_cold) | all four |
| trim16_mismatch | at most 0.5 dB | 0.100, 0.321 and 0.040 dB | tt, 3 samples |
| calibration | at most 0.5 dB | 0.398 dB (trim8 on code 4, the nearest, trim16 on code 5 where 4 is nearest) | tt |
| calibration_power | at most 1 mW | 0.777 mW | tt |
| model and logic rows | | not built yet | |

The comparator's resolution misses come from the StrongARM's kickback. Its inputs sit on 40 fF storage caps, less than the gate capacitance of its own input devices, and in some corners and samples the latch edge turns a decided input of tens of millivolts around. The rows stand in `signoff/pending` with their attempts.

The benches printed these figures of the plan's budgets:

| Budget | Limit | Run N (tt, ss_hot, ss_cold, ff_cold) |
|---|---|---|
| decision noise, 16 dB search | 1.5% of E aim, 2.5% limit | 2.18%, 2.64%, 1.39%, 1.77%, against E at the Ref level of -22.8, -23.8, -23.4 and -22.4 dBm at RFOUT |
| decision noise, 8 dB search | the same | 1.94%, 2.32%, 1.42%, 1.92% |
| first decision's offset after Wake | 41 uV | 3.6, -13.0, -24.1, 13.9 uV (16 dB search), 4.4, -12.3, -23.5, 14.6 uV (8 dB search) |
| preamplifier gain at the largest null input | at least 50 | 100.9, 59.2, 139.3, 165.5, and 71.2 to 104.7 in the samples |
| storage pole with the clamps on | five time constants in 10 ns | 1.53, 1.42, 1.02, 1.28 ns |
| law exponent | 0.9 to 1.1 | 0.916, 0.992, 1.008, 0.882 (16 dB level), 0.960, 1.111, 1.063, 0.908 (8 dB level) |
| held tap's band | under 3.7 ns | 2.28, 3.48, 2.71, 1.54 ns |
| detector current | under 400 uA | 398, 293, 265, 532 uA |
| comparator current | under 150 uA | 245.6, 192.6, 185.7, 312.9 uA |
