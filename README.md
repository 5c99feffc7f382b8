# Prephase

Prephase is a 19 to 21 GHz, 6-bit digital step attenuator for the receive channels of a phased-array beamformer, on IHP SG13G2. Six switched resistive cells give 0 to 31.5 dB in 0.5 dB steps. Every cell carries a tail capacitor in its shunt branch, which holds the insertion phase of all 64 states within a few degrees of the reference state. At power-up an envelope detector on the output, a tap divider and an auto-zeroed comparator compare the 8 and 16 dB bits with the smaller bits, and a successive-approximation search in SystemVerilog sets the 3-bit shunt trim of each.

```
RFIN -L1- pi16 -L2- bt1 -L3- bt4 -L4- bt05 -L5- pi8 -L6- bt2 -L7- RFOUT
                                                                   |
                                        detector (det, rep) -------+
                                              |
                                tapdiv (tap) -+- comparator -> cmp -> prephase_cal
```

The matching inductors L1 to L7 are lumped models with Q = 10 at 20 GHz and sit outside the core.

## Results

RESULTS_TABLE

Rows still open, with their reasons, are in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make main` | Main job at typical: the full power-up calibration of the whole circuit from reset (mode 0, transistors, about an hour on one core), then the S-parameters of all 64 states, with their figures printed |
| `make check` | The project's tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`. `.ci/run` calls this |
| `make test` | The project's own tests alone (measurements, bench arithmetic, logic) |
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

The search runs the 8 dB bit first and then the 16 dB bit, 34 clocks each, so a full calibration takes 68 clocks (680 ns at 100 MHz). Each search starts with Wake, which connects the detector's gate bias with the range switch in its new position. Three decisions follow, MSB first, each of Null (all bits on), Ref (the smaller bits) and Test (the bit under search). In Test, arm a of the Pi under search takes the trial code and arm b one code less, so the search rounds to the nearest code. The comparator latches at the falling edge in the middle of the second Test clock, and the logic reads it at the next rising edge.

| Step | Clocks | att_q | wake | null | track |
|---|---|---|---|---|---|
| Wake | 4 | 63 | 1 | 1 | 1 |
| Null | 4 | 63 | 0 | 1 | 1 |
| Ref | 4 | 15 (8 dB search) or 31 (16 dB search) | 0 | 0 | 1 |
| Test | 2 | 16 or 32 | 0 | 0 | 0 |

`range` is high through the 8 dB search. Null and Ref last four clocks, not the three and two first planned, because the tap sees about 5 kOhm into the comparator's 1.2 pF hold and needs 40 ns to settle within 0.7%.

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
