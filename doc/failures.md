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

## Detector with followers, rebuilt

These came up while the detector was rebuilt as a common source near an inversion coefficient of 0.2 with a pMOS source beside its load, a replica and pMOS followers. Figures are from the detector, divider and supply benches.

- **The replica did not follow the supply as the detector did.** The cascode biases were fed from VDD through resistors, and the replica was not a scaled copy of the main path (no pMOS source, its own load), so a 3 mV dip moved det by -0.46 mV and rep by -1.13 mV (supply_shift_uv 614.5 at tt). rgate also took 2.5 times the supply coupling that gate did. The replica is now a half copy with its own pMOS source on the shared held bias, both cascode stacks are fed by pMOS devices on that bias, and the replica's gate cap was sized against the main gate's coupling. supply_shift_uv is 59.8 to 94.3 uV over the corners.
- **The replica's load cap split between VDD and VSS tracked the supply differently at each corner.** load follows VDD by 57% to 75% over the corners, which left up to -40 uV at ss_cold. One smaller cap to VDD replaced the pair.
- **A cascode gate sampled in Wake tracked well but added held nodes.** Every .noise deck would have had to bleed them, so the pMOS feed was kept instead.
- **The supply row at ss_cold sat at 101 uV.** Growing the replica's gate cap from 39.5 um to 40.8 um square brought it to 94.3 uV, with det and rep still within 30 uV of each other.
- **reltol 1e-4 misread the law exponents.** Charge pumped into the held gates moved exp_8 from 0.76 to 0.97 and exp_16 from 0.96 to 1.06 when the step cap was halved. At reltol 1e-5 both stay within 0.01, so the detector and divider benches run there.
- **The detector bench took 534 s of CPU at tt.** The comparator triples the cost of each step, and KLU and reltol 1e-3 did not help. Two short transients, each starting from the Wake operating point, take 171 to 188 s.
- **det and the tap settle in 11 to 14 ns at tt, ss_hot and ss_cold against 10 ns (three attempts).** A 48 um cascode with 4 um divider units gave 15 ns, a 24 um cascode with 8 um units 11 to 12 ns (kept), and a 16 um cascode 11 ns with less envelope and more noise. What is left is a 2.6 ns tail on det itself, not the hold. Not fixed; the row stands in `signoff/pending`.
- **Decision noise is 3.0 to 3.4% of E at tt and ss_hot against the 2.5% we hold.** The replica's noise through rep is about as large as the main path's (390 and 400 uV through the 5 ns band). A 1.5 pF load cap on the replica cut rep's noise to 226 uV but broke the supply tracking (-217 uV at ss_cold). Without the replica the main path alone gives 2.3 to 2.4%. Not fixed.
- **Divider levels shorter than 30 ns biased the share.** The replica's slow tail moved it from 0.8837 to 0.8916. The divider bench holds each level long enough.
- **The settling script passed a flat record.** Floating-point residue read as a step. It now fails on a step under 1 mV.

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

## Comparator with the tap held on rep

These came up while the comparator was rebuilt with its hold returned to rep, no input capacitors and offset storage at the preamplifier's output. The figures are from the comparator bench with a front end of two pMOS followers and a 3 kOhm string standing in for the detector and divider.

- **The pedestal was not stored when the clamps released a few gate delays after the hold opened.** The hold's pedestal reaches the storage capacitors only through the preamplifier's 4 to 6 ns band, so a release a few gate delays later stores almost none of it. At tt the decision carried about 0.96 mV of offset. The clamps now stay on until the hold closes again, 10 ns after it opened, which stores 85 to 90% of the pedestal. A small latch in the comparator, set by `nulling`, holds the clamps until `hold` falls, and nine delay stages make the hold switch close after the clamps release. The null samples of det and of the held tap are then 10 ns apart, so their detector noise no longer cancels. The logic now drops `nulling` at the edge where `hold` falls, and the latch is gone (second CPU attempt, below).
- **The storage capacitors loaded the preamplifier in Null.** Clamped, they set a 21 ns output pole, which carried 0.4 to 1 mV from one decision into the next. They are 0.12 pF, and the band capacitor is switched in only outside Null.
- **The hold switch kicked rep and det through the tap and the divider.** Tens of millivolts were left, and their tail was stored. Tap-side dummies now take the tap side's share of the channel charge.
- **A 3 pF hold did not track within Null.** The held tap tracks for 25 ns in Null, and with rep's follower in its path the time constant was 5.8 ns, which left 1 to 2% of E. The hold is 1.9 pF.
- **The hold switch had a dead zone near 0.55 V at ss_cold.** At L = 0.13 um it showed 720 Ohm there. At L = 0.25 um it shows 280 Ohm.
- **The input device coupled det's Test step into the floating hold node.** The 80u/0.4u pair moved the hold by 0.15 to 0.2 mV at 25 mV of envelope. The pair is 64u/0.25u.
- **The noise run found the clamp latch half set.** The operating point left the clamps half on and the gain at 1.3. The noise run keeps `hold` low, which clears the latch.
- **The switch of the band capacitor added wideband noise.** The switches are wider.
- **A band capacitor on one side only flipped every decision.** The StrongARM's 0.3 V common-mode kickback became a differential kick through the one switched side, and cmp stayed low. Crossed twin capacitors make it symmetric. A first symmetric version left floating nodes with no operating point and its switch sat off.
- **The clamp release and the hold's closing were 21 ps apart.** More delay stages in the hold path give 72 to 185 ps over the corners.
- **The first preamplifier drew 160 to 200 uA at ff_cold.** Its resistor-referenced bias moves about 1.6 times between ss_hot and ff_cold. It was resized, and ff_cold draws 146 uA against the 150 uA budget.

## Comparator bench on the real front end

- **The port level was set with wake high.** The wake switch loads the detector gate at 20 GHz, so E came out 1.4 times too large. With wake low, AC had no operating point at ss_cold and a false one at ss_hot. The bench now reads the port amplitude from a short transient after a 2 ns Wake.
- **The transient's operating point took wake's DC value of 0,** which left the gates floating at the start. wake's DC value is high.
- **The null term counted rep's own movement.** Taking the tap at 25 ns and det at 35 ns into Null added up to 245 uV of rep's drift. Since the hold returns to rep, the terms are (tap - rep) and (rep - det).
- **Steps of 0.6 to 0.8% of E were too small.** The shift after Wake reversed the two steps at ss_hot, and at tt one decision sat 1 uV from the trip point. Steps are 3% of E and the trip point is read from the StrongARM inputs.
- **The 5 ps cap is a compromise.** With reltol 1e-3, det's null level drifts about 3 uV/ns at a 5 ps cap and 0.12 mV/ns at 2.5 ps, which made a false trip of -618 uV instead of -179 uV at tt. reltol 1e-5 moved the trip by 23 uV at 1.6 times the CPU. A run costs 6 to 7 minutes of CPU.
- **A ramp of +-4 mV on the StrongARM inputs was too narrow for one mismatch sample.** Its latch offset fell outside and voided the run. The ramp is +-8 mV.
- **det's Ref to Test step couples into the held node through the input device's gate capacitance** (5.3% of det's step, about +280 uV at 55 mV of E), and an opposite offset of similar size appears only with the 20 GHz tone present, not yet explained. A 32 fF neutralising pair removed the coupling on a DC stand-in but moved the trip from +38 to +294 uV with RF, so it was not adopted.
- **One of five mismatch samples resolves 419 uV against 410 uV.** The bench adds the StrongARM's own offset, read from one ramp direction, with either sign. Added with its sign the same sample gives 82 uV. A second ramp from the other side would settle which reading holds. Not done; the row stands in `signoff/pending`.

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
- **The logic bench saw a false hold edge at time zero.** Flip-flops held in reset from time zero stay unknown in Icarus until the first clock. The bench starts with reset high and drops it at 2 ns.
- **The whole-circuit bench read cmp 1 ns before the logic did.** It could then disagree with the codes that the logic kept. It reads cmp at the logic's edge and checks the decisions against the codes.
- **Gear integration read the envelope 14% low.** At a 2.5 ps step gear damps the 20 GHz tone. The long transients use trapezoidal steps.

## Closing the loop at typical

These came up on the amended calibration path (port returns, buffered detector, hold on rep) in the whole circuit at typical.

- **The 16 dB search still decided against the RF (first attempt on the amended path).** trim16 at tt with reltol 2e-3 and 2.5 ps trapezoidal steps kept its first two trials (decisions 1 1 0, code 6, 16.74 dB, 0.74 dB off, where code 4 gives 16.13 dB). A rerun of that transient without noise showed the Test state reading more envelope than the Ref state (the change of (det - rep) from Null was 46.1 mV in Test and 43.8 mV in Ref), while RFOUT carried 0.65 dB less RF in Test than in Ref, as the S-parameters say.
- **The held gate's drift was not the cause there.** On the detector and divider alone, driven from a behavioural source through 50 Ohm with the RF stepped through null, Ref and Test twice, trapezoidal at 2.5 ps, E drifted 19 mV in 110 ns at reltol 2e-3, 0.98 mV at 3e-4, 336 uV at 1e-4 and 8 uV at 1e-5 (gear: 27 mV at 2e-3, 211 uV at 1e-4), and at 1e-5 the Test to Ref ratio of envelope changes was 0.87204, against 0.87172 at 1e-6, 0.87206 at half the step and 0.8701 at a 5 ps step. The block benches on behavioural sources therefore run at 1e-5. In the whole circuit, driven by the chain, the same decision at 2e-3 and at 1e-5 gave det and the held tap within 3 uV of each other at every sample, so the long transients keep 2e-3.
- **reltol 1e-5 made the whole circuit twelve times slower.** ngspice sets trtol to 1 wherever an XSPICE device is present, even a single adc_bridge on a DC source, and at reltol 1e-5 the truncation-error control then cut the step to about 0.3 ps and rejected a third of the points (9422 points for 2 ns, against 809 without the bridge). `set xtrtol=1000` in the configuration's ngspice init lifts it, and the 2.5 ps cap sets the step again (809 points for the same 2 ns). The accuracy rerun at a tighter tolerance needs it.
- **The chain put a state-dependent DC on RFOUT.** With 0 dBm at RFIN the through states rectify, and the chain builds a DC along its series path that returned through both port inductors: RFOUT sat at -1.33 mV in the reference state, -0.54 mV in the 16 dB search's Ref state, -11 uV in its Test state and -4 uV in the null state (static states, 2 pF ports, tt). The held detector gate follows every change of its coupling capacitor's far side, and 0.5 mV at the gate is about a quarter of the envelope's gate-equivalent at -23 dBm, so the Ref state read 20% short. A 5 pF cap_cmim in series between L7 and RFOUT opens the DC loop. RFOUT then sits at -28 uV in Ref, -6 uV in Test and -1 uV in Null.
- **The full calibration set both bits low at tt.** In CI's run the 8 dB search ended on code 2 where 4 is nearest, and the 16 dB search, which compares against the trimmed 8 dB bit plus the small bits, followed it to code 2 (0.52 dB off, against 0.5 dB). A run with another noise draw ended on codes 3 and 3 (0.21 dB). In both, and in the accuracy check's runs at either tolerance, the first decision of the 8 dB search decided 0 where 1 is right, while trim16's first decision after its own Wake was right at the four corners. The detector's recovery from the Wake switch's charge through the first Null was suspected first; the cause was the range shunt's load on RFOUT, in the next note.
- **The 8 dB search judged its step through a detector that loaded RFOUT (cause of the calibration row).** The range switch put 1.35 pF and its 10 Ohm switch across the held gate, behind the 4.4 pF coupling cap, so in the 8 dB search the detector took 56 mS and 0.54 pF from RFOUT, against 2.8 mS and 0.20 pF in the 16 dB search. The port voltage then depended on the chain's output impedance in each state: in an AC run at 20 GHz of the analog top at tt with 2 pF ports (static states, a scratch deck on the block netlists of commit ffd2e74, not committed), the port fell 8.4 dB with range high, and the gate read the step from Ref (att 15) to Test (att 16, arms on codes 4 and 3) as 0.81 dB where the port in use gives 0.53 dB. The search therefore judged each trial about 0.29 dB more attenuating than it is. In CI's run E its trials lay 0.02, 0.63 and 0.32 dB under 8 dB (codes 4, 2 and 3, each with arm b one code lower), and it rejected the first and third, so it kept code 2, and the 16 dB search, judged against that bit, followed. The shunt is gone. The 8 dB search has its own input device, M3B, half of M3, coupled from RFOUT through a 108 fF cap so that its gate swings about 5 dB under M3's. `range` picks the device: a pass gate on each cascode gate turns the idle device's cascode off, and the idle device's gate is parked at VSS and left out of Wake. Both paths hang on RFOUT in every state, and the same AC run on the final cell reads the 8 dB step 0.002 dB and the 16 dB step 0.019 dB under the port in use.
- **A parked input device under a live cascode drew a tail from the load (first attempt at steering).** With the idle gate parked and both cascodes on casc, the idle device's drain node crept up through its cascode in weak inversion, a current falling as 1/t out of the load node: det and the tap settled in 15 ns against 13, and the 8 dB law exponent read 1.38 (detector bench, tt).
- **A biased idle device under an off cascode loaded RFOUT (second attempt).** With the cascodes steered and both gates biased in Wake, M3 sat in the 8 dB search with its gate at the Wake bias, its channel formed and no drain current, and through its channel the 4.4 pF coupling cap loaded RFOUT: the port fell 1.3 dB with range high and the 8 dB step read 0.13 dB large (the AC run above). Parking the idle gate as well (the third, kept) removed both.
- **Decoupling the cascode bias did not speed det.** With the pass gates, det and the tap settle in 13 ns at tt, against 12 ns with M4's gate on casc directly. 96 fF from casc to VSS gave 13 ns, the same on each steered cascode gate 14 ns, and pass gates of 6 um instead of 2 um 13 ns (detector bench, tt, second attempt's cell). The 2 um pass gates stay.
- **A coarser time step did not keep a decision within a tenth of half a trim step (CPU budget).** CI's run E took 33 to 38 CPU minutes for each trim16 run and 61 for calibrate, against 20 and 45. A 5 ps cap takes about two thirds of the CPU of 2.5 ps, but the first decision of calibrate at tt (one decision, scratch runs on this commit's circuit) read -4442.6 uV at reltol 2e-3 against -4943.7 uV at 2.5 ps and 1e-4, and at 5 ps it kept moving with the tolerance (-4546.7 at 5e-4, -4907.4 at 1e-4, -5065.2 at 5e-5, -5162.6 uV at 1e-5), while at 2.5 ps it read -4937.6, -4943.7 and -4977.7 uV at 2e-3, 1e-4 and 1e-5. 4 ps read -4741.1 uV at 2e-3 and 6.25 ps -3899.1 uV. The cap stays at 2.5 ps. A 10 ns slice of the whole circuit at 2.5 ps and 2e-3 took 49.0 s with the comparator, 24.5 s without it, 21.9 s without the divider as well and 19.4 s for the chain alone: the comparator's 112 transistors are half the cost of each step, and its delay stages are about a quarter of those transistors. In run G, alone on the machine, a trim16 run took 23 to 27 CPU minutes and calibrate 43, 285 core-minutes in all. Not fixed; the cpu-budget row stands in `signoff/pending`.
- **The CPU budget was still missed after the comparator and driver cuts (second attempt).** The load of the device models is 85% of each step (a 4 ns slice at tt: 12.2 s of 14.7 s), so the cost follows the transistor count, and ngspice's KLU solver took that slice in 14.7 s against 15.1 s and warned of a singular matrix at two nodes, so the default solver stays. Three cuts were made. The comparator's clamp latch and its six-stage nulling delay went into the logic, which now drops `nulling` at the edge where the hold closes (28 transistors). Each trim bit of a Pi arm is driven by one inverter from an active-low arm code where swdrv's two stages served one used output (24 transistors). Ref lasts three clocks, the shorter of the architecture's two lengths, reset 10 ns and the transient stops half a clock after BUSY falls, so a trim16 run covers 360 ns of circuit against 415 and calibrate 700 against 785. The whole circuit has 218 transistors against 270, and the same slice took 22.4 s against 26.4 s for the old circuit side by side (scratch decks, tt). The slice's time also varies from hour to hour: the old circuit took 15.1 s beside one other ngspice run and 22.5 to 26.4 s beside six to eight, and the new one 14.4 s beside two other runs later in the day. In run I a trim16 run took 24.0 to 26.3 CPU minutes and calibrate 49.1, 307 core-minutes in all, against 285 and 360 in runs G and H for the old circuit, and `.ci/run` took 56 minutes. Beside one other run, trim16 at tt took 16.2 minutes, within its 20, but in a `.ci/run` pinned to two cores (run J, stopped during its trim16 runs) it took 24.5 minutes with only two benches at a time, so the machine's speed, not CI's own load, moves the figure most. Not fixed; the cpu-budget row stands in `signoff/pending`.

## Calibration path repaired for the 8 dB gate, the gain and the edges

These came up while the 8 dB search's held gate, the comparator's gain, the control edges and the divider were reworked. Figures are from the named benches at the named corners on the schematic.

- **Scaling the 8 dB gate's switches alone left the supply row at about 227 uV (range high, tt).** The switches on gate_b were cut to the main gate's size per pF, which took the supply shift from 666 uV to about 227 uV. What was left was M3B's own gate-drain overlap, a fifth of its gate, with mid_b moving because casc followed VDD. gate_b was about doubled by a cap to VSS and a larger coupling cap, and C5 and the cascode feeds were enlarged so that casc holds its level. Range high now reads 5.5 uV at tt.
- **A longer cascode on the 8 dB path made the supply shift worse.** M4B at L = 0.5 to 2 um lifted mid_b to about 0.22 V with load at 0.33 V, out of M4B's saturation. A stacked cascode has no headroom at 1.08 V.
- **A filtered drive for rep's follower broke the supply row (not built).** 200 kOhm of rppd into 1.5 pF to VDD, bypassed by a 1 um switch in Wake, gave rep's follower a time constant near 300 ns. A 3 mV dip then moved rep by -2739 uV and det by -1893 uV at tt, about 650 uV at the comparator's input, because det follows only 61 to 77% of a VDD step within 20 ns (ff_cold to ss_cold) while the filtered node followed it fully. A cap split between VDD and VSS matched one corner only. rep stays unfiltered, and the decision-noise budget stands in `signoff/pending`.
- **The first 18-unit divider was too slow at ss_hot.** Units of 4.5 by 14 um (3.8 kOhm from rep to det) gave a held band of 3.89 ns at ss_hot against 3.7 ns. The follower and the hold switch set most of that band, so the divider's own resistance had to fall. Units of 5.2 by 12.2 um (2.9 kOhm) give 3.46 ns. At 2.1 kOhm the band was 3.05 ns but the followers' output resistance cost 18% of E.
- **The detector bench's Ref-state run found neither the chain nor the kit's models.** The run folder's cells.spice holds only the calibration blocks, and an ngspice run started from the post script loads no compact models. The post now takes the chain's cells from build/xschem and loads the kit's OSDI models itself.
- **The first decision after Wake carried the front end's recovery.** With a Null of four clocks the first decision's offset against the later two was 108 to 156 uV over the corners (detector bench). Five clocks left 44 to 52 uV at ss_hot and ss_cold, against 41 uV. The first Null of each search lasts six clocks, which leaves 11 to 12 uV at ss_hot.
- **Storage after stage 2 collapsed the gain at ff_cold.** The -14 mV largest null input compressed stage 2 and the 2 ns pole capped its load, which left a gain of 43. The first storage pair moved to stage 1's output, with stages 2 and 3 after it and a second pair at the StrongARM.
- **The hold switch's pedestal followed the tap level.** With two inverters driving it, the pedestal moved 8 uV per mV of tap, about 300 uV of trip at tt. The nMOS switch and its dummies are three times wider, and the pedestal moves 1.6 uV per mV.
- **Stage 1's gate-drain charge moved the held node.** Without neutralisation the held node followed det by 4.8%, worth about 240 uV of trip. Crossed caps from held to o1d and from det to o1h cancel it.
- **At reltol 1e-3 the 8 dB device's held gate walked 7.5 mV in 100 ns in the comparator bench.** That moved the 8 dB search's null level by about 100 mV between the bench's two decisions. The bench runs both searches at 1e-4.
- **cmp pulsed high in every evaluation.** Both StrongARM outputs fall before one recovers, so the offset ramp, which read cmp at its first rise, gave wrong offsets. The bench reads cmp 4.4 ns after each latch edge.
- **A load on cmp alone gave about 2 mV of latch offset.** The inverter on the other StrongARM output now carries the same 5 fF.
- **The honest noise estimate missed comparator_noise.** The release sample goes through the band of stage 1 with the clamps on, under 2 ns so that the pedestal settles, and not through the band after the release. Read so, the comparator gave 103.2 uV at tt and 121.8 uV at ss_hot. Stage 1 now runs at about twice the current with a 4.2 kOhm load and 0.37 pF storage caps, which keeps the pole near 1.5 ns and gives 85.2 uV at tt and 99.8 uV at ss_hot (run N).
- **The StrongARM's kickback decided inside a dead zone (mismatch samples).** The StrongARM's inputs sat on 40 fF storage caps, less than the input devices' own gate capacitance, so the latch edge kicked the inputs' common mode down by about 0.35 V and their difference by up to 70 mV. In tt sample 3 a -33 mV input at the StrongARM (about -350 uV at the comparator's input) flipped to +36 mV within 0.2 ns and decided 1, and two or three of five mismatch samples disagreed with their own trip points. Crossed neutralising caps of 7 to 12 fF from each input to the other side's drain did not help, since the kick is common mode turned differential by the samples' asymmetry.
- **Larger storage caps at the StrongARM made the dead zone worse.** With 0.29 pF storage caps and stage 3 at 15 kOhm and 80 uA, so that its pole stayed near 5 ns, the nominal tt run's 8 dB search disagreed with its own trip point, and four of five samples did (comparator bench, tt). The 40 fF caps stay, and comparator_resolution_mismatch stands in `signoff/pending`.
- **The comparator's bias drifted through the first decisions of every search (cause of the trim16 and calibration failures of run L).** The bias branch ran at about 3 uA into tail gates of about 1.2 pF, so after cal_en rose nbias was still climbing at 170 ns (0.26 V at the first hold opening, 0.34 V at the first latch), vcm from 0.38 to 0.68 V and stage 1's outputs fell by 0.24 V. Through the input device's gate-source capacitance the held tap then fell about 90 uV/ns while held, about 2 mV between the hold's opening at the end of Ref and the latch, so every first decision came out 0 (a single decision of trim16 at tt with its waveforms saved read the same at reltol 2e-3 and 1e-4). The comparator bench never saw it, because it holds cal_en high from the operating point. The bias branch now carries about 13 uA through a diode 4.5 times wider, which keeps the tails' current and charges them within the first Wake. A first pass with the diode six times wider left the tails at three quarters of their current, and comparator_noise rose to 108.2 uV at ss_hot with a gain of 39.

## Wake from power-down

These came up when the full calibration was first run at ss_cold. Scratch decks of detector, divider and comparator, not committed, ran Wake from power-down with an ideal supply and a 50 Ohm tone source. The other figures are from the named benches.

- **The 8 dB search was blind at ss_cold.** calibrate at ss_cold on 30ff351 ended on trim8 code 7 where 3 is nearest and trim16 code 7 where 4 is nearest (0.888 dB), every 8 dB decision reading 1. M3B's gate is biased in Wake through M6BS and M6B, two 0.3 um nMOS in series whose gates sit at 1.08 V. They pass top only up to about VDD less a threshold raised by the body effect, which at ss_cold lies under gate_b's operating point of 0.522 V. After the four-clock Wake gate_b stood at 0.400 V with top at 1.075 V, and after 400 ns at 0.510 V. M3B then carried almost no current and a -17.5 dBm tone moved det by 1.2 mV, against 29 mV at tt (scratch). The same happened at sf and at tt at 1.08 V and -40 C, 70 mV and 18 mV short.
- **No bench saw it.** The detector and comparator benches started from the operating point of Wake, trim16 never runs the 8 dB search, and calibrate ran at tt only. The detector bench now starts every transient from power-down and prints each held gate against its operating point (wake_bias8_mv read -119.7 mV at ss_cold on b210f6e), and calibration_ss_cold holds the full calibration at ss_cold.
- **Wider nMOS switches alone were too wide for gate_b.** With M6BS at 4 um, M6B at 0.6, 1, 1.5 and 2 um left gate_b at 0.475, 0.501, 0.518 and 0.523 V after Wake at ss_cold, the last with top still 8 mV apart. A clean settle needed about 3 um on both, ten times the width per pF that gate_b's share of VDD coupling allows with its dummy (scratch).
- **A pMOS beside each switch settles gate_b, and its overlap and well see VDD.** With 0.3 um pMOS beside 0.3 um nMOS, gate_b ended Wake within 1.2 mV of its operating point at tt, ss_hot, ss_cold, ff_cold and eight crossings (sf, fs, tt and ff at 1.08 V and -40 C, ff and sf at 1.08 V and 85 C, ss at 1.32 V and either end). But a 3 mV dip then moved the 8 dB search by -100.1 uV at ff_cold and -77.5 uV at ss_hot (supply bench on a scratch copy). M6B at 0.6 um gave -32.8, -55.8, -34.7 and -8.7 uV at ff_cold, ss_hot, ss_cold and tt and is kept. A 0.3 um dummy gave -130.6 uV at ff_cold, no dummy +70.0 uV, and M6B at 1 um +52.5 uV. The range pair is 1 um on both sides, since its gates stay still through a search.
- **Both held gates end Wake a few millivolts above their operating point.** pload_held is still about 7 mV short of its reference when Wake ends at tt (scratch), so M5 sources more current and each gate settles on a higher top. In run P the detector bench reads 6.8 and 6.8 mV at tt, 6.4 and 2.7 mV at ss_hot, 3.3 and 3.3 mV at ss_cold and 5.9 and 8.0 mV at ff_cold (gate and gate_b). The state is held and steady after Wake, so it moves E a little and no decision.
- **The first decision after a Wake from power-down carries the comparator's start-up.** Run from power-down in run P, the detector bench reads the first decision 272 uV off the later two at tt (16 dB search), 280 uV at ss_hot, 83 uV at ss_cold and 131 uV at ff_cold, against 3.6 to 24.1 uV from Wake's operating point in run N and the 41 uV budget. The comparator's vcm and nbias are still settling from cal_en (vcm 25 mV short of its final 0.730 V at the first release at tt, scratch). Not fixed; the budget stands in `signoff/pending`.
