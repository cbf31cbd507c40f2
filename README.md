# Dowsa

Dowsa is a 2 MHz-bandwidth baseband ADC for the receive path of a SKY130 radio. A self-oscillating,
naturally sampled PWM loop (an active-RC integrator closed by a hysteretic comparator) turns the input
into a two-level signal. That signal drives two current-starved 15-stage ring VCOs between exactly two
frequencies, 0.3 and 0.8 of the 160 MHz clock, so the curved tuning characteristic of the rings sets no
distortion. Sense-amplifier flip-flops sample the 30 ring taps, and a sinc2 decimator delivers 4 MS/s.

```
 vinp -Rs 1k- R_in -+---------+   C_int (TRIM_LC)     +-----------+ ctlp +---------------+ 15  +--------------+
                    |  op-amp +---------------------->|comparator +----->| ring P (15 st)+---->| 15 SAFF, clk +-+
 vinn -Rs 1k- R_in -+---------+   C_int (TRIM_LC)     | hysteresis+----->| ring N (15 st)+---->| 15 SAFF, clkb+-+
           ^  ^   (CMFB to vcm)                       +-+------+--+ ctln +-------^-------+     +------^-------+ | tapq[29:0]
           |  +-------------- R_fb <-- fbn -------------+      |                 | vbp vbn vm        | clock   v
           +----------------- R_fb <-- fbp --------------------+           dowsa_bias (TRIM_VCO)  tree    decimator (sinc2 / 40)
```

## Results

The ring pair is drawn and every bench simulates its extraction; the bias, op-amp, comparator and SAFF
are schematics with estimated wire loads. The figures below come from two runs of this version's circuits
at the three locked corners (tt 1.80 V 27 C, ss 1.71 V -40 C with high R and C, ff 1.89 V 85 C with low
R and C): a clean-clone `bash .ci/run` of commit 14e5119, whose circuits and benches are this version's
(SIGNOFF OPEN for signoff/dowsa.toml, SIGNOFF PASS for the ring pair's configuration), and an earlier
clean-clone run of 2cabcc1 that gave the same figures for every bench but vco. The ring pair's own configuration
(`signoff run signoff/dowsa_vco_pair.toml`) gives DRC and LVS clean and the ring deck's figures.
Each trim is found at its corner by the benches' short block runs.

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| Convert: least code step, DC at -50 %, 0, +50 % | 1 LSB min | 171106 | 149776 | 194499 | convert | met |
| Convert: codes at -50 %, 0, +50 % | | -172468, 1936, 173042 | -149128, 648, 150584 | -194659, -160, 195109 | convert | |
| Gain against the model | 3 % max | | | | convert | open, no model yet |
| Limit cycle at zero input, trimmed | 24 MHz min | 45.65 | 45.88 | 45.58 | pwm | met |
| Distance of fclk / f_lc from an integer | 0.1 min | 0.495 | 0.487 | 0.490 | pwm | met |
| Low ring over fclk (extracted) | 0.2 min | 0.339 | 0.379 | 0.300 | vco | met |
| High ring over fclk (extracted) | 0.9 max | 0.759 | 0.722 | 0.806 | vco | met |
| High ring, ring pair alone (extracted, own configuration) | 0.9 max | 0.763 | 0.723 | 0.825 | ring | met |
| Ring current within 1 % after a level step (extracted) | 1 ns max | 100.3 (ring N 1.70) | 102.4 | 100.9 | vco | open, out of reach |
| Phase margin, differential loop, TRIM_LC 0 and 31 | 55 deg min | 70.7 | 86.2 | 60.2 | integ | met |
| Phase margin, common-mode loop, TRIM_LC 0 and 31 | 55 deg min | 67.1 | 69.2 | 64.1 | integ | met |
| Bias start-up from a supply ramp | 5 us max | 1.81 | 2.39 | 1.47 | bias | met |
| Power without the decimator | 4.5 mW max (tt) | 3.60 | 2.70 | 4.89 | convert | met at tt |
| Model SFDR and SNDR at -3 dBFS | 66 and 58 dB min | | | | model | open, not built |
| Decimator bench, reset test, slack, routing | | | | | decim, flow | open, not built |
| Input offset, sigma of 6 mismatch samples (stretch) | | 12.2 mV | | | pwm | printed |

The project adds rows of its own, from the reviews of the plan and of the first cut:

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| High ring at the other supply and temperature extreme, code kept | 0.9 max | 0.765 | 0.822 | 0.806 | vco | met |
| Low ring at the other extreme, code kept | 0.2 min | 0.307 | 0.379 | 0.300 | vco | met |
| Limit-cycle distance at the other extreme, code kept | 0.1 min | 0.012 | 0.018 | 0.425 | pwm | open, out of reach |
| Clocks to 64 valid words from a three-edge start | 100 max | 8 | 22 | 4 | vco | met |
| Latest sampled-tap change after its sampling edge | 2.8 ns max | 1.58 | 3.70 | 0.89 | convert | open at ss |
| Sampled words with more or less than one edge | 0 | 0 | 0 | 0 | convert | met |
| Even-order part of the three DC codes | 0.5 % max | 0.95 | 0.05 | 0.20 | convert | open, see pending |
| Wrong SAFF decisions near rising and falling crossings (of about 280) | 0 | 0 and 2 | 6 and 4 | 1 and 1 | vco | open |
| Worst deviation of TRIM_VCO from (16 + code) / 27 | 3 % max | 0.60 | 0.41 | 0.91 | trim | met |
| TRIM_VCO monotonic | 1 | 1 | 1 | 1 | trim | met |
| Lower low ring, code 11, 6 mismatch samples | 0.2 min | 0.274 | | | mismatch | met |
| Higher high ring, code 11, 6 mismatch samples | 0.9 max | 0.758 | | | mismatch | met |
| Ring P against ring N, sigma of 6 samples, low and high level (printed) | | 0.29 and 0.24 % | | | mismatch | printed |
| Invalid sampled words, 6 mismatch samples | 0 | 0 | | | mismatch | met |

The samplers' aperture delays for rising and falling tap crossings, which the model will take, are
79 and 83, 210 and 187, and 52 and 67 ps at tt, ss and ff (vco bench, ring P, rising and falling).

Each block's shortest bench also ran once at eleven crossed corners of process, supply, temperature and
R and C (`make crossed`, results in doc/crossed_corners.md, schematic blocks and the extracted pair).
The bias, TRIM_VCO, integrator and ring-deck rows were met at all eleven; the pwm and mismatch benches
were not rerun there on this version (design review, Crossed corners).

What is open, and why, is listed in `signoff/pending`, which CI prints. The model, the decimator and
calibration logic, their flow and the datasheet are not built yet.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. While any row or part stands in
`signoff/pending`, the run ends with `SIGNOFF OPEN`.

## Using it

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice 45,
and the SKY130 PDK in `$PDK_ROOT` (sky130A). Each of these two commands installs the Python packages it
uses and runs on a fresh machine:

```
make convert        # draws the ring pair, then the whole converter on transistors at tt through signoff
bash .ci/run        # the tests: pytest, the pending list, then signoff run on every configuration
```

`signoff sim signoff/dowsa.toml convert --corner ss_1v71_m40C` runs another corner. Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the ring pair into build/layout/dowsa_vco_pair.gds |
| `make tables` | The gm/ID and inverter delay tables (build/tables) that the size comments in `cir/` cite |
| `make crossed` | Each block's shortest bench at the eleven crossed corners, into doc/crossed_corners.md (outside CI) |
| `make even-order` | The converter at ss from -75 to +75 % of full scale, into doc/even_order_ss.md (outside CI) |

## Blocks

| Cell | Ports | Design |
|---|---|---|
| dowsa_bias | vdda vssa ibop ibcmp vbp vbn vcm trim_vco[4:0] | Beta multiplier with start-up for the 20 uA to op-amp and comparator, a Vgs/R loop for the ring reference with 16 + code unit legs switched at their sources, VDD/2 divider |
| dowsa_opamp | inp inn outp outn vcm ibias vdda vssa | Fully differential two-stage Miller, LVT input pair, resistive-sense CMFB on a share of the first-stage loads |
| dowsa_cmp | inp inn ctlp ctln fbp fbn ibias vdda vssa | Preamp with cross-coupled PMOS loads for the hysteresis, separate feedback and ring drivers |
| dowsa_vco_pair | ctlp ctln vbp vbn vm tapp[14:0] tapn[14:0] vddp vssp vddn vssn vdda vssa | Two 15-stage current-starved rings with switched starve legs, and a shorted replica stage giving vm; drawn |
| dowsa_saff | in ref clk q qb vddd vssd | StrongARM sense amplifier and SR latch comparing a tap with vm |
| dowsa_frontend | | R_in, R_fb, C_int with the TRIM_LC groups (dowsa_cint), op-amp, comparator |
| dowsa_sampler | | 30 SAFFs (ring N on the inverted clock), each branch evaluating on a delayed edge, and a clock tree of kit cells on vddd |
| dowsa_adc | vinp vinn clk trim_lc[4:0] trim_vco[4:0] pwm tapq[29:0] vdda vssa vddd vssd | Analog top |

Buses are flattened in the netlists, MSB first (trim_vco4 to trim_vco0, tapq29 to tapq0). tapq[14:0] are
ring P's taps 14 to 0 and tapq[29:15] ring N's. Both trims scale their element by (16 + code) / 27, and
the typical code is 11. vddp and vssp (vddn and vssn) carry ring P's (ring N's) starve devices and clamps,
so a testbench can read each ring's current; the top ties them to vdda and vssa.

## Ring pair layout

![Ring pair layout](doc/dowsa_vco_pair_layout.png)

`layout/dowsa_vco_pair.py` draws the pair with gdstk, taking every device size from
`cir/dowsa_vco_pair.sp`. Each column reads dummy, P, N, N, P, dummy from the bottom, the rows flip so
n-wells and p-taps are shared, the drivers sit at the right, the bias and vm capacitors above the array,
and one p-tap guard ring on vssa surrounds it all. The pair measures 182.9 x 203.3 um (37284 um2) and
carries 3.3 pF of wiring. Taps 7 and 14 carry the fold and wrap wires, so they have no tap capacitor and the
others' are sized to match them (18.7 fF on every tap but ring P's tap 7, 17.3 fF). The planted fault
`tests/faults/layout_wrap_crossed.patch` joins the two rings into one of 30 stages, which LVS catches.

## Benches

| Bench | Form | Prints |
|---|---|---|
| convert | `bench/convert.py`: trims from short block runs, a 24-clock settling run whose end state seeds three DC runs (-50 %, 0, +50 % of 1 Vpp differential) of 10 warm-up and 120 converted clocks, each ring's word read one clock after its sampling edge as the decimator captures it, the decimator arithmetic | code_step_min, power_mw, tapq_delay_min_ns, tapq_delay_max_ns, invalid_words, even_order_pct |
| pwm | `bench/pwm.py`: TRIM_LC from runs at codes 0, 11 and 31, zero input from a latched state, loaded by the ring pair | lc_freq_mhz, lc_ratio_distance, offset_mv, the drift figures |
| vco | `bench/vco.py`: TRIM_VCO by the calibration rule, level steps from the comparator read at each ring's own rail pins with 100 ns holds, a three-edge start under the PWM, clocked SAFFs, the samplers' aperture | f_low_ratio, f_high_ratio, settle_ns, settle_former_ns, clocks_to_valid, SAFF decision counts, aperture_rising_ps, aperture_falling_ps, the drift figures |
| mismatch | `bench/mismatch.py`: both rings at both levels at code 11 and 14 clocked words, run on six mismatch samples at tt | f_low_ratio, f_high_ratio, ring_mismatch_low_pct, ring_mismatch_high_pct, invalid_words |
| trim | `bench/trim.sp`: all 32 TRIM_VCO codes in one transient | trim_vco_dev_pct, trim_vco_monotonic |
| integ | `bench/integ.sp`: loop gain by Tian's method in the integrator with the front end's own C_int at TRIM_LC codes 0 and 31, DM and CM | pm_dm_deg, pm_cm_deg |
| bias | `bench/bias.sp`: supply ramp from zero | start_us |
| ring | `bench/ring.sp`, in `signoff/dowsa_vco_pair.toml`: the extracted pair alone on a fixture of kit diodes, its current searched to 33 states a clock | f_high_ratio, f_low_ratio, trim_code |

The decimator arithmetic (`dowsa/decim.py`) is the one that the RTL will implement: each 15-bit word is
checked for exactly one edge (an invalid word is replaced by the last state plus the last advance, and
counted), decoded to a state 0 to 29 (odd taps inverted, ones counted, tap 0 giving the half period), the
advance is taken modulo 30, each ring passes a 4-tap and a 5-tap moving sum at 160 MHz, ring N is
subtracted from ring P, and sinc2 decimates by 40. The gain is 32000 LSB per state a clock, so full scale
is near +-410000 LSB at 1.8 V.

## CPU

Times of each bench at the typical corner, in CPU minutes of ngspice (one thread a run), from the same
runs. The CI run shared the machine with other simulations, so its wall times are long.

| Bench | CPU at tt | Wall |
|---|---|---|
| convert: trim searches and settling run | 12.1 min | |
| convert: each DC run of 130 clocks (10 warm-up, 120 converted) | 11.9 min at most | |
| convert: whole bench | 47.6 min (48.6 at ss, 46.9 at ff) | |
| vco: search, settling, three-edge start, sampling, aperture and drift runs | about 15 min | 8 min alone |
| pwm: searches, trimmed run and two drift runs | 8.1 min | |
| mismatch: one sample | 5.9 to 7.2 min | |
| ring (own configuration): search at one corner | 1 to 2 min | |
| integ, trim, bias | under 10 s each | |

The whole clean-clone `bash .ci/run` of 14e5119 took 49 minutes of wall time and 346 CPU minutes on 8
cores, with crossed-corner runs beside it for part of the time; `signoff run signoff/dowsa_vco_pair.toml`
alone takes about 2.5 minutes.

## Folders

| Folder | Holds |
|---|---|
| cir/ | One subcircuit a file: the five leaf cells listed to signoff, and the three parents |
| bench/ | ngspice decks and the scripts of the command benches, the crossed-corner and ss sweeps |
| dowsa/ | Python: sizing tables, ngspice runner, decimator arithmetic, loop, ring and sampler measurements, the ideal-loop reference |
| layout/ | The gdstk script of the ring pair and its picture |
| signoff/ | dowsa.toml, dowsa_vco_pair.toml, the copies of the locked limits, the pending list |
| tests/ | pytest cases, and tests/faults/ with the deliberate test-bug patches |
| doc/ | design_review.rst, design_notes.md, the crossed-corner and ss sweep results, the layout picture |
