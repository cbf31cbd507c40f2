# Design notes

Design failures met on the way, with their cause and fix. Figures are from schematic runs at the corner named.

## Bias

- **Narrow-width mirror error.** The ring unit legs (W = 1 um) mirrored from a W = 5 um core PMOS gave 1.7 times the intended ratio, because the narrow-width effect shifts Vth. Every PMOS in dowsa_bias is now a multiple of one W = 1, L = 2 um unit.
- **Start-up stuck at zero current.** The first start-up (a leaky LVT pull-down with a MIM cap on its sense node) started from a supply ramp, but held the core at zero current for 20 us at every corner when the sense node began high. An inverter on vn supplied from vpb now drives the kick device, and it cuts itself off once the core runs.

- **Ring current rising with temperature.** The beta multiplier's current rises from 14.3 uA (ss -40 C) to 27.2 uA (ff 85 C), and once the rings followed the current nearly in proportion, the ss code kept from -40 C took the high ring to 1.12 fclk at 1.89 V 85 C, past the clock. The ring reference now has its own loop holding the Vgs of one long NMOS across a res_high_po resistor. It is set to fall by about 9 % from -40 to 85 C, because at a fixed current the high ring itself speeds up with temperature; the kept-code drift is now 0.876 fclk at worst.
- **That loop oscillating.** With the trim legs mirrored straight from its own PMOS diode, the loop had three similar poles and oscillated with a 2 us period. The legs now take a separate diode fed by a copy of the loop device, and 1 pF on the gate sets the dominant pole.
- **TRIM_VCO legs starving at ss -40 C.** The legs' LVT NMOS switches had their sources at vbn (0.79 to 0.87 V), so the body effect took most of their overdrive at ss -40 C. The bias current fell from code 19 to 20 and from 27 to 28, and code 31 gave 2.47 times code 0 instead of 2.94 (trim bench, ss, 15.4 % worst deviation from the (16 + code) / 27 rule). Each leg is now switched at its source by a PMOS of one 1 / 0.15 um unit per current unit, gated from the complement, and the diode that sets the leg gates has an always-on switch of the same density, so every unit drops the same few mV. The worst deviation is 0.36, 0.53 and 0.82 % at ss, tt and ff and at most 0.82 % at the crossed corners, monotonic everywhere (trim bench).
- **A high-current state.** While the Vgs device was loaded from the loop's own mirror, the loop had a second stable state near 75 uA, which the vco bench's operating point found (rings at 0.76 and 1.41 fclk). Loading it with one beta-multiplier unit removes the inner positive loop, the high state and the zero-current state, so the loop needs no start-up circuit of its own.
- **Start-up kicks.** An inverter kick as in the beta multiplier could not charge the 1 pF quickly (6 us), and a kick pulling the mirror node down started a relaxation oscillation. Both are gone with the loading above.

## Op-amp

- **Gain at short PMOS length.** PMOS loads at L = 0.35 um had ro of only about 5 kOhm, giving 44 dB and a 25 % load-current error. LVT PMOS at L = 0.5 um and higher-resistance loads give 52 to 55 dB.
- **pfet_01v8 headroom.** A plain PMOS load needs 1.34 V of Vsg at 100 uA at ss -40 C, which would leave the first-stage output at 0.37 V. The loads and the output stage are LVT.
- **Unstable common-mode loop.** With CMFB on the output NMOS the loop had about 10 dB of gain. Above a few MHz the summing nodes follow the outputs through C_int and, through the input pair's tail, closed a positive loop that took the ss margin to -18 deg. CMFB now steers a share of the first-stage loads.
- **Output common mode off by 75 mV.** The error amplifier had to supply the mismatch between tail and load currents. A replica input device now sets the fixed loads, and the output common mode is within 2 mV.
- **Sense-resistor capacitance.** The w = 1 um sense resistors (306 um long) put a common-mode pole just under the bypass zero and cost 8 deg of margin. res_high_po_0p35 at l = 99.5 um has about a ninth of the area.
- **Differential margin at ff.** A 0.7 kOhm nulling resistor left 58 deg at ff; 1 kOhm gives 66.8 deg.
- **Integrator testbench operating point.** A 100 MOhm resistor across C_int cannot carry the 29 uA that each feedback driver pushes into its summing node, so the outputs railed. A choke in its place let ff fall into an all-ground state. The testbench closes the DC loop with a differential servo with a 0.16 Hz pole.

## Ring pair

- **No model bin for pfet_01v8_lvt at L = 0.15 um.** Its shortest length is 0.35 um. The first cut used the regular pfet for the core and the switch.
- **Ring faster and hungrier than I/(N C V) predicts.** Slow starved edges let crowbar current flow through the core, about twice the starve current. A small core with MIM capacitors on the taps sets the delay.
- **SAFF stand-in too heavy.** A 2 fF stand-in for the SAFF input made the rings 6 % slower than with the real sampler, because each fF on a tap moves the frequency by about 5 %. Runs without the sampler use the fitted 0.7 fF.
- **Operating point of the clocked SAFFs.** Ring N's clock starts high, so its SAFFs start in evaluation, and ngspice spent about 100 s in gmin stepping. Initial conditions on their latch nodes that match the tap start levels bring the operating point down to 40 iterations.
- **Frequency rising only as the square root of the current.** With the regular-Vth core at W = 2 / 1 um the input slope, not the starve current, set the edges, so TRIM_VCO's 0.59 to 1.74 times of current moved the frequency by only 0.76 to 1.29 times and ss and ff ran out of trim. A wider core (W = 6 / 3 um) lets the starve devices set the speed (frequency as current to the 0.75 to 1.0 power), and every corner now trims to 1.1 fclk. An LVT core (pfet_01v8_lvt, L = 0.35 um) was tried first and dropped: its crossbar current at ff cut f_high to 0.44 fclk at the top code.
- **Switched leg recharging after it opens.** When a switch opened, its starve device kept conducting in deep triode to recharge its own drain node (about 30 fF), which counted as supply current and stretched settling to 21 ns at ss. A small clamp now ties each switched starve drain to its rail while the leg is off.
- **Rail-side switches.** Switches between the rail and the starve devices were tried twice. On a shared switched rail the off leg never turned off (low level at 0.75 fclk). With one switch a stage, the switched starve device conducted backwards into its floating source and acted as a charge reservoir (low level at 0.68 fclk). The switches stay between the starve devices and the core.
- **Starve devices between core and output.** Recharging the node between core and starve device made the ring 2 to 4 times slower than C V / I. Dropped.
- **Shared bias lines mixing the two rings.** One ring's transitions rippled vbn by 0.6 mV at 15 times its frequency, which mixed with the other ring's current pulses into products near 350 MHz that no window tuned to one ring removes (9.5 ns settling at tt). MIM decoupling on vbn (3.2 pF) and vbp (1.8 pF) brought the n-ring down step at tt from 12 to 1.7 ns.
- **A separate bias line per ring.** A 3 kOhm poly resistor into each ring's own line made settling worse (5.8 to 8.9 ns at tt): each ring's switching kick decays on its own line over tens of ns, while on the shared line the two rings step in opposite directions and their kicks cancel. The lines stay shared and decoupled.
- **Switch drivers.** swn came through two inverters and lagged swp. Each switch net is now one inverter from its own comparator output (ring N takes the outputs the other way round), and the tt down step went from 3.2 to 1.7 ns. Doubling the inverters gave nothing, because their gates load ctlp and ctln more.
- **Settling time still over 1 ns.** Three attempts are recorded in the vco bench: 2.2, 21.4 and 3.3 ns (first cut, tt, ss, ff), 9.5, 2.1 and 8.6 ns (clamped legs, wider core), 1.75, 1.87 and 2.69 ns (decoupled bias lines, direct switch drivers). On a down step about 98 fC of extra charge (one transition at the high level) arrives over the first 0.75 ns, from the clamp burst and the last stages' starve source nodes recharging through the fixed leg alone. The centred window reaches back 0.66 ns at the low level, so for a 1 ns reading all of that charge must arrive within 0.34 ns of the control edge, of which the drivers take 0.15 to 0.3 ns. Two-finger starve devices and a narrower core were tried and not kept.
- **Settling read at both rails.** Each ring's current is now read through testbench ammeters on its own rail pins (vddp and vssp, vddn and vssn), so it can be read on the extraction, as the mean of the two rails. The rails' pulses differ in shape (11 uA against 24 uA at 15 f at the high level, tt), so the mean still ripples at 15 f and a window of one stage interval leaves 4 to 6 %. The window is two stage intervals, 1 / (15 f), which reads a perfect step at up to one stage interval. The final value comes from a 100 ns hold at the new level.
- **Start-up offset on vbp.** The operating point with the taps held leaves vbp 2.4 to 3.9 mV low, and it recovers with a time constant of 50 to 60 ns. The settling run's first step is a warm-up, and both measured steps follow a 100 ns hold.
- **The other ring's ripple on the rails.** Each ring's transitions kick vbp through the starve devices' gate-drain capacitance, and the other ring's starve gates return it as rail current (3.3 uA at 765 MHz, tt). At ff this held the high level at plus and minus 1.2 % (30.4 ns). Decoupling of 7.2 pF on vbn and on vbp halves it (2.24 ns at ff).
- **Settling attempts 4 to 6,** with the two-rail measurement, worst of the four steps at tt, ss and ff (vco bench settling run, 50 ns holds, schematic): as found 1.60, 1.51 and 30.4 ns; with 7.2 pF on vbn and vbp 1.59, 1.57 and 2.24 ns (kept); driver PMOS narrowed from 8 to 6 and 5 um so both rings' switch edges line up, which halved the vbp kick at tt (8 to 4 mV) and gave 1.65 and 1.58 ns at tt and ss (not kept); starve devices at L = 0.5 um with W halved, 2.06 ns at tt (not kept). The whole bench gives 1.69, 1.57 and 2.29 ns. What is left is the stage transition already under way at the control edge, whose supply pulse lasts one to two stage intervals and ends at the new level up to about 2 ns later at ff, plus the window's own stage interval (0.66 ns at the low level, tt). That floor follows from the low ring frequency whatever the drivers, clamps or bias lines do, so the row is out of reach with this measurement and ring.
- **Unequal taps on the extraction.** The drawn pair's taps 7 and 14 carried 18 to 19 fF of fold and wrap wire against 8.4 fF on the others. The ring current then ripples at the ring frequency and its low harmonics by about 3 %, which no window of stage intervals removes, so the current never read settled (103.7 ns at tt, the whole record). Even 1 fF of imbalance on one tap gave 26 to 42 ns on the schematic. Taps 7 and 14 now take no capacitor and the others' grow from 2 to 2.12 um, which leaves every tap at 18.7 fF within 0.5 fF except ring P's tap 7 (17.3 fF). Ring N now reads 1.45 and 1.66 ns on the extraction at tt, and ring P still reads 67 and 103 ns.
- **Tap 7 light and unequal neighbours.** Ring P's tap 7 carried 17.3 fF against 18.7 fF on the others, its rows sat beside the live replica while ring N's sat beside a dummy, and ring P's switch buses spanned four rows against ring N's two. A 1 um met1 plate on each ring's fold wire, a second live replica in ring N's rows (both drive vm, 31 uA more at tt), and ring N's buses run over ring P's rows bring every tap to 18.70 to 18.83 fF at tt and the switch nets to 131 fF. The extracted settling at tt now reads 1.51 to 1.82 ns for both rings (ring P read 98 and 100 ns).
- **Tap loads that match only at tt.** Taps 7 and 14 carry wire only, while the other taps carry 8.4 fF of wire and a 10.4 fF MIM, and the MIM follows the R and C corner (12.24 fF at ss, 8.40 fF at ff) where the extracted wire does not. Taps 7 and 14 are therefore 1.9 to 2.1 fF off at ss and ff, and the ring current there still ripples by 1 to 1.5 % at the ring frequency's harmonics for the whole hold (vco bench, 55 to 102 ns). Every tap needs the same MIM and the same wire (a MIM on taps 7 and 14 as well, or matched wire with no MIM), which changes the pair's schematic and was not done.
- **Even-order error from the unmatched pair.** On the former layout the DC runs at tt, read over whole PWM periods, gave an even part of P - N of 0.054 states a clock at plus and minus 75 % (HD2 of -50 dBc from three points, even_order 0.78 % at 50 %), with ring N about 0.09 states a clock under its line at zero input. With the matched pair the seven-point sweep at tt gives 0.013 states a clock and HD2 of -64.9 dBc, at the reading's own floor. The two layouts were not run side by side at ss and ff.
- **Ring reference raised for the drawn pair.** The extraction needs about a third more current than the schematic for the same frequencies, which left ss at code 28 of 31. The Vgs/R resistor is now 167 kOhm (was 205), so the ring deck keeps codes 13, 25 and 11 at tt, ss and ff.
- **Ring modes.** A three-edge start always fell to one edge within 17 to 93 clocks on the schematic (93 at ss, against 100 allowed) and within 6 clocks on the extraction at tt, so no device forcing a single edge was added.
- **Settling read with 0.1 ns steps.** The windowed ring current rippled by 5 %. The settling run uses 20 ps steps.
- **Short frequency runs at ss.** f_low at code 11 was lower than assumed, so a run caught fewer than 8 periods. The run now repeats once with a length set by the rate it saw.

## Ring pair layout

- **Poly contacts on two-finger short gates.** Magic flagged the poly contact sticking out past the gate bar. The bar was widened.
- **Via2 enclosure at the bus ends.** The met2 around the via2 at the top of each bus was too short, and the bus ends were extended.
- **Tap wiring of 19.8 fF.** Gate tracks ran the full cell width and the switch ties sat next to the input tie. Tracks now span only their contacts, the switch nets are tied once a row, and the inverter sits beside its input tie, which gives 8.4 fF a tap.
- **Fold and wrap taps coupled between the rings.** With the fold and wrap wires 1 um apart, taps 7 and 14 of the two rings coupled by 4.9 fF. They are now 9 um apart and ring P has equal-length stubs, so the coupling is 0.3 fF and the two rings' end taps match within 1 fF. Taps 7 and 14 still carry 18 to 19 fF of wire against 8.4 fF on the others, alike in both rings.
- **Slow extracted netlist.** The first extraction held 1116 MOSFETs and took 62 s for 200 ns. Fingers up to 8 um wide and NMOS-only dummy rows bring it to 536 devices and 26 s.
- **Switch tracks coupled by 60 fF.** swp and swn ran side by side and swing in opposite directions. The bias tracks now run between them, and the buses are interleaved, which leaves 4.6 fF.
- **MIM wider than 40 um.** The kit's KLayout deck rejects it (capm.6), so the vbn and vbp decoupling is drawn as four 30 x 30 um units each.
- **Ring deck results lost between runs.** ngspice's control language dropped result vectors once the next run started, so every result vector is created before the first run.
- **Extracted pair slower than the schematic.** The drawn pair needs about a third more ring current than the schematic for the same frequencies, because its wiring (3.3 pF in all, 123 to 132 fF on each switch net against 16 fF estimated) replaces the estimated loads. The ring deck keeps code 16 at tt against 8 on the schematic, and code 28 of 31 at ss -40 C. With a fixture base of 22 uA, ss saturated at code 31, so the deck's base is the bias block's own code-11 current, 25 uA.

## Comparator

- **Slow escape of the hysteresis latch.** The first cut (loads at L = 0.5 um, 40 uA tail) had 3.9 ns of delay because the latch nodes carried large gate capacitance and flipped 2.6 ns after the threshold. L = 0.15 um, 1 um diodes and an 80 uA tail give 1.3 ns at tt.
- **Weak feedback drivers.** N 3 / P 8 um drivers gave 407 Ohm pulling up. N 3.5 / P 14 um give 206 to 267 Ohm both ways.
- **Thresholds from a DC sweep.** An ngspice DC sweep jumped branches inside the hysteresis window and reported +-42 mV. Thresholds are taken from a slow transient ramp instead.

- **Limit cycle drifting with temperature.** With TRIM_LC found at 1.80 V 27 C (code 8, 45.7 MHz at tt), the same code gives 55.7 MHz at 1.71 V -40 C and 39.9 MHz at 1.89 V 85 C, which is fclk / 4.01. Vh follows the input pair's overdrive, and so the mobility and the bias current, while T0 = 4 Vh R_fb C_int / VDD + 4 td. One attempt is recorded: a half-size replica preamp with a divided fraction of vdda across its gates, servoing the tail until the replica splits 5.5 to 1, so Vh follows VDD, plus a small bias-pin current that tilts Vh down from cold to hot. It held f_lc within 1 % from 1.71 V -40 C to 1.89 V 85 C at every process (the cell as built moves by 30 %), but two tt mismatch samples stalled in ngspice's transient operating point, and at ss the higher Vh left code 11 at 36.4 MHz with too few periods for the search. It is not in the cell yet.
- **Comparator tail headroom.** The preamp tail sits near 80 mV at ss -40 C, below the 0.15 V planned, so the tail device is in triode there. A divider from each input to vdda ahead of the preamp gates (6 and 36 kOhm of res_high_po) lifted the tail to 0.17 V at ss, but it slowed the comparator from 1.22 to 1.47 ns and made mismatch samples hang in ngspice's transient operating point ("source stepping failed"), so it is not in the cell.
- **Threshold drift measured.** From a slow ramp, the trip points move from 71 to 116 mV (plus and minus) between 1.71 V -40 C and 1.89 V 85 C at tt, while the delay stays near 1.2 ns, so the limit-cycle drift comes from the threshold alone. With a constant 20 uA the cold-to-hot frequency ratio at tt is still 1.28 against 1.40 for the cell, so most of it is the mobility.
- **Drift attempt 2.** A split-tail input pair with a res_high_po resistor between the sources, cross-coupled ratio 1.5 to 2, and the comparator current from the ring reference: the cold-to-hot frequency ratio at a kept code was 1.09 at tt but 1.27 at ss, and at ff 1.89 V 85 C the operating point left both feedback outputs high and the loop never started. The tail was 0.11 V at ss. Not kept.
- **Drift attempt 3.** The input divider with the ring-reference current and the preamp unchanged: ratio 1.20 at ss (1.42 with the divider alone), with the same operating-point hangs. Not kept. With three attempts recorded the row stays open.
- **Front end found dead by the operating point.** At ss one mismatch sample starts with the op-amp outputs at ground and both feedback outputs low, which holds the summing nodes too low to recover. Two NMOS sinks of about 0.5 uA on the comparator's x and y nodes cleared it in two samples at ss; they are not in the cell, because they were not checked at tt and ff.

## Sampler

- **Reference impedance.** With ref from a 10 kOhm divider, clock kickback of the SAFFs gave more than 20 mV of offset. vm must be low impedance or decoupled for 30 SAFFs.
- **Second SAFF released its output at ss.** A second SAFF (input sources on vssd under stacked clock switches, outputs pulled up straight from the sense nodes and held by long-L keepers) cut the kick on vm from 19 to 3 mV and resolved 10 mV in 1.1 ns at ss in its own testbench. In the whole converter at ss -40 C its q fell back about 0.3 ns after every precharge began, because the keepers lost to the output stage as the sense nodes recharged, so every sampled word was garbled and the codes folded (convert bench, ss: -136000 LSB least step). The first SAFF is back in the sampler: it converts at every corner, with the kickback offset, the slow q-falling path and the late decisions below still open.
- **SAFF kickback sets an offset.** The shared tail of the SAFF falls at the clock edge and pulls the tap down by about 14 mV through the input gate, and vm moved by up to 19 mV with 15 SAFFs firing, so inputs of a few mV can go the wrong way.
- **q fell 3.1 ns after every low decision at ss.** With its tap low, the input device is off, and xmref alone pulls outp down with its gate at vm (0.76 V at ss -40 C, about 0.2 V over the LVT threshold). outp took about 2.4 ns to reach the NAND threshold and the latch 0.6 ns more, so q fell 3.0 to 3.1 ns after every such edge, and a tap rising up to 0.5 ns after the edge could still overturn the decision. 80 % of the words read at ss held more than one edge. The NAND latch was not the cause. The input pair is now 4 um wide, so the median q fall at ss is 1.2 ns. At 2 and 3 um, 180 and 68 ps remained between the rising and falling apertures, and 2 um left 13 invalid words at ss.
- **A buffered SR latch.** A light latch driving q through an inverter was 0.08 ns slower in a single-SAFF testbench and was not kept.
- **Ring N deciding while ring P precharged.** Each clock branch now evaluates on a delayed copy of the clock (a clkbuf_1 delay gated by nand2_4 and nor2_4) and precharges on the undelayed edge, which moved ring N's apertures about 50 ps earlier and adds about 0.35 ns to every clock-to-tapq delay at ss.
- **Slow decisions left at ss.** About one decision in 2600 still resolves slowly, so the latest tapq change at ss is 3.23 ns against the 2.8 ns row (convert bench, ss, extracted pair), while the 99.9th percentile is under 2.4 ns.
- **Wider pair loads and kicks the taps.** The tap kick in a 30-SAFF testbench at ss grew from 24 to 110 mV and vm moves 42 mV peak to peak instead of 9 (41, 58 and 79 mV in the converter at ss, tt and ff). The rings run about 9 % slower clocked than with the former 0.7 fF stand-in, so the benches now load each tap with 3.9 fF for a clocked SAFF, fitted at ss.

## Model

- **A single step misjudged the rings' asymmetry.** The first model bench timed one up step and one down step of each ring from the feedback edge. Ring N read 0.08 ns more lag on its down step than its up step and ring P 0.01 ns, which the model turned into an even-order tone near -60 dBc (SFDR 62.5 and 60.4 dB at tt). The lag of a single step moves by 0.06 to 0.1 ns with the point of the stage transition at which the edge lands, and the comparator's ctlp and ctln edges are equally late on both steps (219 and 166 ps after the feedback at tt), so the difference was the reading's, not the rings'. The bench now averages four steps of each direction, at edges that land at different ring phases, and the same tt run gives 73.4 dB SFDR.
- **The lag is read from the phase, not the current.** The ring current comes in pulses a stage interval apart, and the deficit of a window-averaged current after a step read 0.37 to 0.49 ns for a 0.3 ns pole in the synthetic tests. The bench now compares lines through the ring's state crossings before and after the edge (each crossing is one of 30 states), which reads a known pole to 0.02 ns. The current still gives the slow part, from its moments after 4 ns. A slow part longer than a third of the record is taken as none, because a drift of the whole record had read as a 222 ns tail.
- **Bias-line noise multiplies the signal.** The starve devices of both rings mirror the same vbn and vbp, so the noise of the ring reference moves both rings' frequencies alike and multiplies P minus N. From .noise at tt it is 1.26e-3 rms in the band (the reference loop's xmnr3 and xmnr4, the master diode's flicker, xmpr1 and xmpo lead), with a corner near 2.4 MHz from the pair's decoupling. The model carries it as one relative noise on both rings with that corner, and it takes SNDR at tt from 61 to 58.7 dB at -3 dBFS. Two attempts to filter the lines were not kept: a 60 kOhm resistor from each master into the pair's 7.2 pF (noise 7e-4 rms) made the rings' bias settle in 10.3 us after the supply ramp at tt, and 40 and 25 kOhm still took 6.0 us at tt and 7.1 us at ss, against 5 us. Four times the current in the reference's output branch (xmnr4, xmpo) alone gave only 1.4 dB and was not kept either. A fix needs a filter that is bypassed while the bias starts, or a reference branch with more current.
- **Bias-line noise carried in full.** The model turned the in-band rms into a white density and then filtered it with the fitted corner, so it carried 83 % of the power that .noise gave. The density is now sized so that the model's own held and filtered noise gives the .noise figure in the band. The starve deck also loads each line with every starve gate of both rings and the replica (62 gates), which moves the corner from 2.4 to 1.7 MHz and lowers the .noise figure by about 3.5 %. Carried in full, the noise costs about 1.2 dB of SNDR at tt (58.24 dB, model bench).
- **Lag asymmetry from two PWM rates.** The response run continues with the comparator input ramped through its thresholds at about 31 and 46 MHz, and each ring's mean frequency over whole PWM periods gives its tau_down - tau_up. Each edge's lag moves by about 40 ps with where it lands in the ring's two-state cycle, and the states' offsets move with the level (7.8e-4 and 3.7e-4 cycles at the low and high level), so both are fitted. An error from the fit's residuals read 1 ps while overlapping windows differed by 3 to 7 ps, so the error is a jackknife over PWM periods. At ff the first rates put every edge at one landing phase and read 889 and 634 ps, so the rates are moved by a third of a two-state cycle from whole numbers, and a record whose edges land at one phase fails. Splitting the slow rate around the fast one (13.7 and 31 ps errors) and a quadratic drift term (17 to 55 ps) were tried and not kept. At ss the rate set from the loop run's mean, 0.6 % high, left ring N's edges at nearly one phase and the error at 118 ps. A first rule gave the model the steps' asymmetry wherever the two-rate error passed 10 ps, with two steps a direction; in the mismatch samples those steps read 50 to 110 ps of error, and four of six samples fell below 66 dB on that noise alone. The steps are back to four a direction with the standard error of their mean, and the model takes both readings combined by their errors: -9.9 +- 4.2, -3.4 +- 9.1 and -10.9 +- 8.9 ps at tt, ss and ff (two-rate errors 4.8, 8.9 and 5.5 ps). Lengthening the steps moved the two-rate reading at ff from 17.3 +- 2.2 to -10.5 +- 5.5 ps, more than its error, so the jackknife understates the reading's real uncertainty. Mismatch sample 1 reads -54.6 +- 13.2 ps, where both readings agree, and its SFDR is 62.91 dB against the 66 dB row.
- **Clocked samplers in the lag runs.** One tt run with the samplers clocked cost 8.9 CPU-minutes against 2.7, and the SAFFs' kicks at 160 MHz broke the fit (errors of 170 to 420 ps), while the rings ran 0.6 % slower than with the 3.9 fF stand-in. The lag runs keep the stand-in.
- **Third-order error of the rings at ss.** make linearity gives HD3 of -49.3 dBc at -3 dBFS at ss on transistors (floor -70.8 dBc) against -123 dBc in the model. The PWM duty itself has a third order of -81 dBc, so the error is in the rings' response: ring N runs 0.047 states a clock above its line when it dwells long at its high level (-75 % input) and 0.035 below it at -25 %. The mechanism is not found yet, and the model does not carry it.
- **C_int from the delays alone was 27 % high.** The limit-cycle period T = 2 dv R_fb C / VDD + 2 (td_rise + td_fall) leaves out the op-amp's lag at 205 MHz GBW, so the model ran below the measured limit cycle. The bench now runs the model once at zero input and sets C_int from the slope of T against C_int, so the model's limit cycle matches the transistors' (2.26 pF at code 11 at tt, against 2.87 pF from the formula).
- **The bias bench loaded the ring lines with 2 pF.** The ring pair carries 7.2 pF on each of vbn and vbp, and the bench had a 2 pF stand-in from before the decoupling was drawn. With the pair's decoupling and starve gates, the rings' bias settles in 3.8 us at ss against 2.4 us with the stand-in.

## Benches

- **Half-clock read made the 4.6 % even-order error at ss.** The convert bench read each ring's word half a clock after its sampling edge, exactly when q was still falling at ss. A misread word shifts the decoded state, and at the high level a shift of more than 8 states wraps the advance and loses a cycle. Ring P's clock branch had one more stage, so its words fell later and the loss grew with the time ring P spent high. On the same ss waveforms a full-clock read gives 0.10 %. The bench now reads each word one full clock after its sampling edge, as the decimator captures it, and the ss sweep gives 0.08 to 0.12 % (make even-order).

- **Phase at a PWM edge from a straight line.** The first phase reading drew a line between the state crossings on either side of each PWM edge, which was off by 7.5e-4 of P - N on a synthetic ramp, because the ring changes its rate at the edge. The state interval around the edge is now split between the rates of the intervals on either side, which reads the synthetic ramps exactly.
- **Whole-period readings still wander.** Read over whole PWM periods, P + N still differs by 0.01 to 0.06 states a clock between the halves of one 120-clock run (up to 0.18 %), so the common change that the plan budgets at 0.05 % is not resolved by these runs (tt +0.15 to +0.19 % at 50 and 75 %, ss and ff within 0.12 %). The same scatter sets the floor of make linearity's HD2 and HD3, about -61 dBc at tt and -70 to -80 dBc at ss and ff.
- **Settling run forty times too slow.** A transient saved only over its last 0.2 ns shrinks ngspice's default step limit to a fiftieth of that span, 4 ps, so 24 clocks of the whole converter took over 9 CPU-minutes. The settling run now gives the step limit explicitly, and takes about 3 minutes.
- **PWM bench stopped by a loop that runs slowly.** With the comparator fault planted, the ss drift runs gave too few periods, and picking the worst of no figures ended the bench with an error, which the fault check cannot count as a catch. The bench now reruns a slow loop long enough for 8 periods and leaves out a figure it cannot measure, so that figure's row fails.
- **vco bench timed out in a CI run.** On the extracted pair the vco bench takes about 15 CPU-minutes a corner (the 325 ns settling run with 30 idle SAFFs alone takes 4), and in a clean-clone CI run with other simulations on the machine it passed signoff's default time-out of 30 minutes at tt, so every row of the bench went unmeasured. The bench now has 40 minutes.
- **Even-order part at the resolution of the DC runs.** A DC run resolves each ring's mean advance to one state in its 86 clocks, and its single output word also carries a residue of the limit cycle, so the three codes scatter by a few hundred to about 2000 LSB, about 0.5 % of the half-scale step. even_order_pct now comes from P - N over whole PWM periods, and the code figure is printed as even_order_codes_pct.


## CPU

A clean-clone CI run took 511 to 674 CPU-minutes, which a 2-core machine could not finish within CI's 120 minutes. The notes below are the changes that brought it down, to 222.3 CPU-minutes and 35.2 minutes in the clean-clone run of 21e74e3, and what each did to the figures. CPU figures are from single-corner runs at tt on a machine shared with other simulations, so they scatter by about 15 %.

- **Trim searches took half the block runs.** TRIM_VCO ran probes at codes 11 and 27 and then held runs on both sides of the target (four to five runs), and TRIM_LC ran the loop at codes 0, 11 and 31. Both trims now come from each run of the PWM loop at zero input (`dowsa.limit_cycle.trims`): one run at code 11, one at the codes that the rule's arithmetic gives, and a third only where that confirmation misses by more than half a code. The sum that TRIM_VCO targets is read as the calibration counts it, each ring's fitted levels weighted by the PWM duty. At tt both benches keep TRIM_LC 8 and TRIM_VCO 14 from two runs, as the former searches did. At ss the confirmation (10, 25) missed by more than half a code and a third run gave (8, 27), as before.
- **TRIM_LC one code away at one mismatch sample.** The model bench keeps TRIM_LC 9 at mismatch sample 6, where the former search kept 8. That search fitted one line through codes 0, 11 and 31, which the period's slight bend with C_int pulls off near the middle of the range. The new reading interpolates between the measured codes next to the target, and at sample 6 the target lies 0.53 code below the measured code 9, a near tie with code 8. Every other corner and sample keeps both codes of the former run (clean-clone run of 4546da3).
- **The rings' sum does not follow their current in proportion.** It follows it to a power of 0.72 to 0.77 at tt, in held runs and in the running loop alike, so with the plain (16 + code) / 27 rule the first prediction missed TRIM_VCO by one code and every search needed a third run. The first prediction now takes a power of 0.75. From the second run on the power comes from the two measured codes nearest the target, which lands on the full search's code for linear, square-root and bent transfers (pytest).
- **A search that stops on its first run can keep the wrong code.** On a synthetic transfer whose power was 0.51, the first prediction landed on the start code itself, and the search kept 11 where the full search gives 10. Every code kept now has a second run beside it. The two trims' codes can also be confirmed in different runs, so the kept pair gets one run together where it has none, and the benches read the limit cycle from that run.
- **KLU in the ring-pair decks.** The held, response, settling, three-edge and sampling decks used ngspice's default solver. KLU runs them about 25 % faster, with frequencies equal to 1e-11, and the mismatch bench, whose code did not change otherwise, fell from 4.3 to 5.9 CPU-minutes a sample to 1.8 to 2.2 with every figure the same (clean-clone run of 4546da3).
- **Convert bench characterised every block a second time.** Its model for convert_gain took the model bench's whole block runs (15 CPU-minutes). It now takes each ring's two levels from a line through its mean advance against its mean duty in the three DC runs, the feedback levels from the DC runs, the limit cycle from the run at zero input, and C_int from the model's own limit cycle as the model bench does. Only the op-amp and comparator decks are run for it (0.15 CPU-minutes). A line through every clock rather than each run's means moved the low level by 1.7 % between runs and swung the gain error to 1.65 % at tt, because a single clock's advance carries its sampling phase's error. gain_error_pct moves from -0.46 to 0.10 % at tt, and the model's code at zero input from 84 to 3106 LSB, the ring P and N level difference that the fit now carries.
- **Settling run halved.** The loop keeps its period from its first cycle after the start conditions, so the settling run is 12 clocks instead of 24, started beside the trims' confirming run. The codes move by at most 74 LSB at tt. The latest tapq change moves from 1.58 to 1.36 ns at tt and from 3.70 to 3.73 ns at ss, because it is the worst of a few slow decisions and depends on where the ring edges fall.
- **Three-edge start decided in 100 clocks.** A transient is causal and both lengths have the same step limit, so a 100-clock run reads exactly the words of the 170-clock run up to its end. The full run is made only when the first one does not decide both rings, which keeps clocks_to_valid the same and takes the run at tt from 2.7 to 1.0 CPU-minutes.
- **Aperture sweeps one test a clock.** Each clock now carries a rising test on tap 0 and a falling test on tap 2 of the same clock branch, so the coarse and fine sweeps take 7 and 4 clocks instead of 14 and 8. A PWL source makes ngspice cut its step tenfold after every point, and the two taps with their return edges made the first version slower than the old one, so the taps are driven by B sources with pwl(time). The coarse decisions are the same at tt and ss, and the apertures move by 1.5 and 0.8 ps at tt. At ss the falling aperture moves by 41 ps, within the scatter that the old reading already had: a dense sweep at ss shows decisions near the flip changing by 20 to 40 ps between runs of the same offset, so the aperture at ss is known to about 25 ps, not the 20 ps planned. The aperture now costs 43 CPU-seconds instead of 76 at tt. In the clean-clone run of 21e74e3 the ff apertures moved from 52 and 67 ps to 43 and 50 ps, within that scatter. In the mismatch samples each kind now comes from its own SAFF, whose offsets differ, so a sample's pair moved by up to 52 ps against the one-SAFF reading (the rising aperture of sample 2 from 79 to 111 ps). The model takes one aperture of each kind for all 30 SAFFs, so neither reading stands for the whole sampler better than the other, and the SAFF-to-SAFF spread is a term the model does not carry yet.
- **The same trick on the clock was not kept.** Driving the converter's clock from a B source took a 10-clock DC run from 37 to 32 CPU-seconds, but moved the sampled taps' edges by 25 to 65 ps and changed one decision.
- **Icarus reads scalar reals slowly.** About half of vvp's time went to reading scalar real variables, each through a slow type lookup, while array words read several times faster. The integrator's two modes and the per-mode intermediates are now arrays with named indices, the tasks and functions are static (none of them waits), loop indices are declared once, and repeated products are computed once. A 4096-word run at the tt parameters takes 50 CPU-seconds instead of 65, with every output word, PWM edge and tap word the same.
- **The model's SFDR at mismatch sample 4 has no margin.** It read 66.04 dB in the last clean-clone run before this work, 65.95 dB in a run whose loop runs skipped only 20 ns, and 66.19 dB in the clean-clone run of 4546da3, against its 66 dB row, with the same trims each time. The limit cycle behind its C_int moved by less than 0.01 % between the last two, because the loop runs' record changed. The model's SFDR moves by up to 3 dB with 1 ppm of C_int on the ideal loop, so this sample's figure is within its own scatter of the limit, and the row needs the lag asymmetry read finely and matched to gain margin.
- **Loop record start cut too short.** The loop runs steadily from its first rise about 8 ns after the start conditions at the three corners, so the loop runs were tried with 20 ns skipped instead of 50 and a stop at 240 ns instead of 270. In the clean-clone run of 21e74e3 mismatch sample 2 started its loop only at 42 ns, with a first period 26 % short, which the 20 ns skip kept: its untrimmed limit cycle read 44.77 MHz against 43.33 MHz, its offset moved, and the model bench kept TRIM_LC 10 where the full record gives 9. Sample 4's first period is 34 % short too, but it ends before 20 ns. The loop runs skip 50 ns and stop at 270 ns again.
- **Operating points.** Every deck that holds the bias and front end spends 3 to 13 CPU-seconds in dynamic gmin stepping before its transient. A full set of node voltages from a converged run as .nodeset cut it to 0.4 s, but a set typed from tt did not help at ss, and the bias and comparator nodes alone did not help at tt, so none was kept.
- **Bypass and step options in the DC runs were not kept.** option bypass=1 saved 11 to 22 % but raised the rings' summed advance by up to 1.1 % and the latest tapq change by 5 %. A 1 ns step limit gave fewer accepted points and more rejected ones at the same cost, 50 ps was slower, and gear integration was slower. About 80 % of a DC run is device evaluation, at about 95 accepted points a clock.
- **Offset reading scattered.** The untrimmed offset at tt read 13.3 mV at TRIM_VCO 11 and 3.2 mV at 14, and the same waveform moved between -18 and +7 mV with the window it was read over, because each ring's mean frequency was taken over the span of its own edges, which holds no whole number of PWM periods. Its resolution was about 10 mV, close to the 12.2 mV sigma that the mismatch samples print. Each ring's mean is now its two fitted levels weighted by the duty over whole PWM periods (`loop.mean_frequencies`), and the loop run at (8, 14) at tt reads -1.70 and -1.64 mV with 20 and 50 ns skipped, where the former reading gave 6.08 and 3.25 mV. The sigma over the six mismatch samples is now 2.9 mV, against 12.2 mV with the former reading.
- **A BLAS thread for every core in every Python process.** numpy's OpenBLAS started one thread a core inside each pytest worker and each bench, so the lag fits' least squares took 16.6 CPU-seconds for 1.9 of work, and the whole pytest run took 394 s on 4 workers beside other simulations. OPENBLAS_NUM_THREADS and OMP_NUM_THREADS are 1 in the Makefile and in every command bench of signoff/dowsa.toml, which brings pytest to about 2.5 CPU-minutes on 8 workers. The noise test runs the model for 1024 words instead of 2048 (63 CPU-seconds), and still gives back the in-band rms within 4 %.
- **The lag runs' cost.** On a quiet machine the model bench at tt took 5.07 CPU-minutes before the two-rate runs and 6.12 after (ring pair run 1.19 to 1.98, Icarus 1.91 to 2.23 with the two runs at the asymmetry's bounds). A mismatch sample leaves out the idle record (about 0.7). The convert bench's own ring pair run adds about 1.8 at each corner (29.26 and 29.69 CPU-minutes at tt, single runs on a shared machine).
