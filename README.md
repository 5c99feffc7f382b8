# Prephase

Prephase is a 19 to 21 GHz, 6-bit digital step attenuator for the receive channels of a phased-array beamformer, on IHP SG13G2. Six switched resistive cells give 0 to 31.5 dB in 0.5 dB steps. Every cell carries a tail capacitor in its shunt branch, which holds the insertion phase of all 64 states within a few degrees of the reference state. At power-up an envelope detector on the output, a tap divider and an auto-zeroed comparator compare the 8 and 16 dB bits with the smaller bits, and a successive-approximation search in SystemVerilog sets the 3-bit shunt trim of each.

```
RFIN -+- L1 - pi16 - L2 - bt1 - L3 - bt4 - L4 - bt05 - L5 - pi8 - L6 - bt2 - L7 -+- RFOUT
      |                                                                         |
     Lin                                                                  Lout  |
      |                                                                     |   |
     VSS                                                                   VSS  |
                                                                                |
   detector: common source under a cascode, gate held on its coupling cap ------+
             replica with its load cap to VDD, pMOS followers
                 | det              | rep
                 +--- tapdiv -------+
                 |     | tap        |
   comparator:  det   held tap on 1.9 pF returned to rep
                preamplifier, offset stored at its output, StrongARM, SR latch
                 |
                cmp -> prephase_cal -> att_q, trims, cal_en, wake, nulling, hold, range, latch
```

The matching inductors L1 to L7 and the port returns Lin and Lout (1.7 nH to VSS, which hold the line at 0 V when the ports are AC-coupled) are lumped models with Q = 10 at 20 GHz and sit outside the core.

## Results

All figures come from the schematics (leaf cells netlisted from xschem, estimated wire loads), none from an extracted layout or the model, which do not exist yet. Run A is the bench logs of a `.ci/run` at commit 4c5d18a, stopped before its whole-circuit runs ended. Run B is `signoff sim` of each bench at commit 6f0ec9e, whose block netlists equal those of 4c5d18a.

| Row | Limit | Result | Corners | Run |
|---|---|---|---|---|
| insertion_loss | at most 12 dB | 6.58 to 8.40 dB | tt, ss_hot, ss_cold, ff_cold | A, sparam |
| phase_error | at most 5 deg (stretch 3) | 0.76 to 1.36 deg | all four | A, sparam |
| return_loss_in | at least 10 dB | 14.40 to 17.03 dB | all four | A, sparam |
| return_loss_out | at least 10 dB | 11.83 to 14.06 dB | all four | A, sparam |
| trim_margin | at least 0.15 dB | 0.26 to 1.09 dB | all four | A, sparam |
| small_bits (own row) | at most 0.1 dB | 0.001 to 0.028 dB | all four | A, sparam |
| p1db | at least 5 dBm | 9.02 dBm | tt | A, p1db |
| detector_envelope | at least 12 mV | 7.49 to 10.96 mV, unmet | all four | A, detector |
| detector_settling | at most 10 ns | 45 to 51 ns, unmet | all four | A, detector |
| divider_ratio | 0.889 to 0.893 | 0.8883 (ff_cold, unmet) to 0.8919 | all four | A, divider |
| divider_ratio_mismatch | 0.889 to 0.893 | 0.89055 to 0.89133 | tt, 10 samples | B, divider |
| comparator_noise | at most 100 uV | 246 to 306 uV, unmet (estimate from .noise and kT/C) | all four | B, comparator |
| comparator_resolution | at most 410 uV | 0.92 to over 10 mV, unmet | all four | B, comparator |
| comparator_resolution_mismatch | at most 410 uV | 1.3 to over 10 mV, unmet | tt, 5 samples | B, comparator |
| supply_dip (own row) | at most 100 uV | 617 to 823 uV, unmet | all four | B, supply |
| line_kick (own row) | at most 100 uV | 147 to 205 mV, unmet | all four | B, linekick |
| trim16 | at most 0.5 dB | 0.05 (ff_cold), 0.26 (ss_hot), 0.74 (ss_cold), 1.00 dB (tt), unmet | all four | B, trim16 |
| trim16_mismatch | at most 0.5 dB | 0.10, 0.90, 1.10 dB, unmet | tt, 3 samples | B, trim16 |
| calibration | at most 0.5 dB | 1.00 dB (trim8 code 3, 0.13 dB; trim16 code 7, 1.00 dB), unmet | tt | B, calibrate |
| calibration_power | at most 1 mW | 0.54 mW | tt | B, calibrate |
| model and logic rows | | not built yet | | |

The trim16 and calibration errors and the calibration power were read from the found codes, the loss table and the mean supply current in the run logs, because the bench's check of BUSY's edges refused those runs (it allowed 1 ns, the bridges add 1.1 ns; it allows 2 ns now). Noise injected at det and tap in trim16 and calibrate is an estimate from .noise, since devices are silent in a transient.

Rows still open, with their reasons, are in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make main` | Main job at typical: the full power-up calibration of the whole circuit from reset (mode 0, transistors, about an hour on one core), then the S-parameters of all 64 states, with their figures printed |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`. `.ci/run` calls this |
| `make test` | The project's own tests alone (measurements, bench arithmetic, logic) |
| `make accuracy` | The first decision of the calibrate transient at CI's solver settings and again at a tenth of the tolerance with half the time step, which must agree within 41 uV at the latch (about an hour of CPU, outside CI) |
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

The search runs the 8 dB bit first and then the 16 dB bit, 37 clocks each, so a full calibration takes 74 clocks (740 ns at 100 MHz). Each search starts with Wake, which connects the detector's gate bias with the range switch in its new position. Three decisions follow, MSB first, each of Null (all bits on), Ref (the smaller bits) and Test (the bit under search). In Test, arm a of the Pi under search takes the trial code and arm b one code less, so the search rounds to the nearest code.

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
