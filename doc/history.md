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

Run L gave SIGNOFF FAIL. Every trim16 run's first decision came out 0 (1.224 dB at ss_hot), calibrate ended on codes 1 and 1 (0.904 dB), and comparator_resolution read 959.6 uV in the 8 dB search at ss_cold. The comparator's bias was still settling at the first latch after cal_en rose (`doc/failures.md`). It took 180.5 core-minutes and 25.1 minutes of `.ci/run`. Run M, with the bias branch faster, met trim16 at every corner and sample (0.003 to 0.398 dB) and calibration (0.235 dB), but its tails ran at three quarters of their current and comparator_noise read 108.2 uV at ss_hot. The diode was narrowed to 6.3 um for run N, which the README reports.
