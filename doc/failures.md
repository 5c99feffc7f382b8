# Design failures

Each failure met while building Prephase, with its cause and the fix. Where no fix was
found the entry says so, and the row it touches stands in `signoff/pending`.

## Attenuator cells and chain

- **Trim legs ahead of the shunt switch loaded the line.** With the legs in parallel with Rp on the RF side of the switch, pi8 between its matching inductors showed 1.8 to 2.7 dB of reference loss instead of 1.3 dB and 5 to 11 degrees of phase error, from the legs' switch capacitance. The switch now sits on the RF side of every shunt branch and the legs are behind it, so they still act only in the attenuation state.
- **A series always-on device in bt05 and bt1 was too costly.** In series with the bridge resistor it needed about 90 um and cost about 0.8 dB of chain loss. In the two smallest bits it sits across the bridge resistor. bt2 and bt4 keep it in series.
- **Two cascaded Pi sections for pi16 could not be matched.** Their capacitance was too large for the inductors. The 37.5 um series switch's off capacitance does not limit a single section.
- **The switch driver's first input stage was too weak.** A 2/6 um input stage took 0.32 ns for the onb4 fall into pi8's five gate units at ss_cold, and 2.5/5 um took 0.28 ns. The two-inverter driver uses 3/6 um, 0.20 ns.
- **Sheet resistance alone misread the short RF resistors.** 260 Ohm/sq leaves out the end resistance and reads them up to 50% low. Sizes and comments use the kit's DC value.

## Detector and divider

- **A separate diode reference could not bias the held gates in Wake.** It needed about 46 ns at 40 uA to charge 6.9 pF of held gates from 0 V, longer than the 40 ns Wake. Each of detector and replica is diode-connected through its own Wake switch and then held.
- **A range shunt sized from the capacitor ratio nearly shorted the port.** 3.7 pF loads rf with about -j5.7 Ohm. Sized with the 25 Ohm port and the switch resistance it is 1.35 pF with a 64 um switch, for 8.1 dB at typical.
- **The divider read 1.32 in its first bench.** The comparator's vcm took about 50 ns to settle after cal_en and dragged det and tap through the input capacitors. The divider bench holds cal_en high from the operating point.
- **Rectified ripple failed the settling measure.** About 50 uV of ripple sat against a 55 uV tolerance. The detector post script averages over 1 ns (20 RF periods).
- **The 1 kOhm return between the coupling capacitors made a line disturbance worse.** Its 4.6 ns high-pass is slower than the 3 ns disturbance. A 100 mV, 3 ns pulse on rf moved det by 35.6 mV 15 ns later, against 11.9 mV with a single capacitor.
- **The first detector missed its envelope and settling rows.** With the load at 3.4 kOhm and the device at L = 0.13 um, the output resistance of the device halves the load, which left 4.5 to 6.6 mV of envelope against 12 mV. The tap settled in 36 to 46 ns against 10 ns, since it sees about 4.4 kOhm into 1.2 pF.

## Comparator

- **Swapped drain labels inverted cmp.** The second stage's drains were relabelled.
- **A small hold switch left the tap unsettled.** A 1u/2u switch gave a 9 ns time constant and 0.9 mV unsettled at the end of Ref. At 1.08 V and -40 C the transmission gate also has a dead zone of 1.8 to 7 kOhm. The hold switch is 20u/16u.
- **Dummies that switched first added charge.** The hold switch left +1.4 mV because the dummies switched before their main devices. A three-stage track chain makes the dummies switch after the main devices.
- **Clamp charge landed unequally on the two inputs.** With the hold floating at the null window, +0.7 mV landed on the tap side. The clamps have slow edges and modest sizes.
- **Small clamps did not settle within Null at ss_cold.** One decision leaked into the next. The input clamp pMOS is 2u and the storage clamps 1u/3u.
- **An SR latch of NAND gates loaded the StrongARM unequally.** It gave about 0.4 mV of hysteresis. Equal inverters now feed a NOR latch.
- **The StrongARM's offset reached 10 mV.** Larger StrongARM devices, a second preamplifier stage and 0.2 pF storage capacitors brought most samples under 0.41 mV input-referred. One of five seeded samples still resolves 0.54 mV.
- **A second pass traded one corner for another.** Releasing the input clamps 11 ns into Null stored their kT/C on the offset-storage capacitors and cut the noise estimate from 284 to 169 uV, and a hold window 20 ns into Null fixed ff_cold. Both windows come from RC delays, which at ss_cold open too late, so ss_cold resolved 575 uV and two of five mismatch samples failed. We kept the first pass. A window timed from the clock is the likely fix.

- **The comparator decided wrongly inside the analog top although its own bench resolved 100 uV.** With the real divider the tap sees about 5 kOhm, not the bench's 2 kOhm. The null window, which reopened the hold switch for about a nanosecond when null fell, kicked the tap by tens of millivolts, and the clamps released while det was already moving toward the Ref state, because Null ended on the same clock edge as the switch gates. Half a trim step (0.15 dB at about 23 mV of envelope) decided 0 both ways, an offset near 5 mV. Null now ends at the falling edge half a clock before Ref, the null window is gone, and the nMOS dummy of the hold switch is 7.8 um, set so that half a trim step decides both ways at typical. This was set at one corner and one level, so the corners and mismatch stay open.

## Logic and benches

- **The 16 dB search kept every trial in the whole circuit.** With the logic in d_cosim, trim16 ended on code 7 at tt, ss_cold and two of three mismatch samples (0.74 to 1.10 dB off), and on the right code at ss_hot, ff_cold and one sample. The full calibration at tt set the 8 dB bit to its nearest code (0.13 dB off) and again left the 16 dB bit on code 7 (1.00 dB off). The comparator decides with an offset inside the analog top that its own bench and the three-block decision run did not show. Not fixed; the trim16 rows stand in `signoff/pending`.
- **d_cosim could not find the logic in a folder with capitals in its name.** ngspice lowers the case of `.model` strings, so the absolute path of the compiled logic failed in a CI clone under /tmp. The benches run ngspice from the run folder and name the logic by a relative path.
- **The BUSY check refused every whole-circuit run.** It allowed 1 ns between the schedule and BUSY's edges, while the bridges and the logic add 1.1 ns. It allows 2 ns.
- **The noise estimate had no operating point at ss_cold.** With the detector gates held, ngspice failed the operating point. The noise deck ties each held gate to its drain through 1 GOhm, which gives the bias that Wake sets.

- **The comparator never auto-zeroed inside the analog top.** Its Null input was a port named `null`, which ngspice does not map to the net connected above, so the port floated high and the clamps stayed on. The comparator's own bench named its top-level net `null` too and passed by coincidence. The port is now `nulling`, and the supply-dip bench, which drives it from a net of another name, showed the clamps releasing.
- **The d_cosim instance would not load ("NULL connection found").** The bridge output for the Null control was a net named `null`, which XSPICE reads as an unconnected port. The net is called `nulling` in every deck and in the analog top.
- **A directed logic check read code 5 as 3.** The behavioural comparator in the logic bench added two 3-bit codes in 3-bit width before halving them, so 6 + 5 wrapped. The bench converts each code to real before adding.
- **The bench schedule was one clock late.** It placed the start of Wake one clock after the first rising edge after reset, while the logic starts there. The schedule now starts at that edge, and a test holds it to the 25 ns and 115 ns seen in a d_cosim run.
- **The whole-circuit transient took over 90 minutes.** With gear at reltol 1e-4 ngspice took about 1 ps steps, 10 ms each. Trapezoidal steps at reltol 1e-3 take about 1.6 ps, and the two-inverter switch driver removed 72 transistors.
- **The noise estimate first saw a diode-connected detector.** With wake high in the .noise run, det showed 170 Ohm. The run keeps wake low, so the gate reaches its held bias through the off switches' leakage, as after Wake.
- **The noise current's time points collided.** Rounding to four digits made two points equal past 1000 ns. Times are written to the picosecond.
