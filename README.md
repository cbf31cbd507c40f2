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

Every figure below is from the schematic (no layout is drawn yet), from one `bash .ci/run` on a clean
clone of this version, which runs `signoff run signoff/dowsa.toml` at the three corners: tt 1.80 V 27 C,
ss 1.71 V -40 C with high R and C, ff 1.89 V 85 C with low R and C. Each trim is found at its corner by
the benches' short block runs (TRIM_VCO 11, 24 and 9, TRIM_LC 8, 8 and 12).

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| Convert: least code step, DC at -50 %, 0, +50 % | 1 LSB min | 192802 | 154286 | 214377 | convert | met |
| Convert: codes at -50 %, 0, +50 % | | -193323, 597, 193399 | -169539, -197, 154089 | -214440, 174, 214551 | convert | |
| Gain against the model | 3 % max | | | | convert | open, no model yet |
| Limit cycle at zero input, trimmed | 24 MHz min | 45.71 | 45.97 | 45.62 | pwm | met |
| Distance of fclk / f_lc from an integer | 0.1 min | 0.500 | 0.481 | 0.493 | pwm | met |
| Low ring over fclk | 0.2 min | 0.315 | 0.358 | 0.279 | vco | met on the schematic |
| High ring over fclk | 0.9 max | 0.784 | 0.746 | 0.834 | vco | met on the schematic |
| Ring current within 1 % after a level step | 1 ns max | 1.77 | 1.73 | 2.56 | vco | open |
| Phase margin, differential loop | 55 deg min | 77.1 | 89.9 | 66.8 | integ | met |
| Phase margin, common-mode loop | 55 deg min | 68.5 | 70.6 | 65.7 | integ | met |
| Bias start-up from a supply ramp | 5 us max | 1.90 | 2.48 | 1.55 | bias | met |
| Power without the decimator | 4.5 mW max (tt) | 3.25 | 2.38 | 4.46 | convert | met |
| Model SFDR and SNDR at -3 dBFS | 66 and 58 dB min | | | | model | open, not built |
| Decimator bench, reset test, slack, routing | | | | | decim, flow | open, not built |
| Input offset, sigma of 6 mismatch samples (stretch) | | 9.0 mV | | | pwm | printed |

The project adds rows of its own, from the second review of the plan:

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| High ring at the other supply and temperature extreme, code kept | 0.9 max | 0.784 | 0.876 | 0.880 | vco | met |
| Low ring at the other extreme, code kept | 0.2 min | 0.272 | 0.358 | 0.279 | vco | met |
| Limit-cycle distance at the other extreme, code kept | 0.1 min | 0.011 | 0.018 | 0.426 | pwm | open |
| Latest sampled-tap change after its sampling edge | 2.8 ns max | 2.73 | 3.61 | 2.49 | convert | open at ss |
| Wrong SAFF decisions near rising and falling crossings (of about 280) | 0 | 2 and 1 | 33 and 5 | 1 and 1 | vco | open |

What is open, and why, is listed in `signoff/pending`, which CI prints. The model, the decimator and
calibration logic, their flow, the ring pair's layout and the datasheet are not built yet.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. While any row or part stands in
`signoff/pending`, the run ends with `SIGNOFF OPEN`.

## Using it

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice 45,
and the SKY130 PDK in `$PDK_ROOT` (sky130A). Each of these two commands installs the Python packages it
uses and runs on a fresh machine:

```
make convert        # whole converter on transistors at tt: trims, settling run, three DC codes
bash .ci/run        # the tests: pytest, the pending list, then signoff run on every configuration
```

`signoff sim signoff/dowsa.toml convert --corner ss_1v71_m40C` runs another corner through signoff. `make tables` writes the gm/ID and inverter
delay tables (build/tables) that the size comments in `cir/` cite.

## Blocks

| Cell | Ports | Design |
|---|---|---|
| dowsa_bias | vdda vssa ibop ibcmp vbp vbn vcm trim_vco[4:0] | Beta multiplier with start-up for the 20 uA to op-amp and comparator, a Vgs/R loop for the ring reference with 16 + code unit legs, VDD/2 divider |
| dowsa_opamp | inp inn outp outn vcm ibias vdda vssa | Fully differential two-stage Miller, LVT input pair, resistive-sense CMFB on a share of the first-stage loads |
| dowsa_cmp | inp inn ctlp ctln fbp fbn ibias vdda vssa | Preamp with cross-coupled PMOS loads for the hysteresis, separate feedback and ring drivers |
| dowsa_vco_pair | ctlp ctln vbp vbn vm tapp[14:0] tapn[14:0] vdda vssa | Two 15-stage current-starved rings with switched starve legs, and a shorted replica stage giving vm |
| dowsa_saff | in ref clk q qb vddd vssd | StrongARM sense amplifier and SR latch comparing a tap with vm |
| dowsa_frontend | | R_in, R_fb, C_int with the TRIM_LC groups, op-amp, comparator |
| dowsa_sampler | | 30 SAFFs (ring N on the inverted clock) and a clock tree of kit clock buffers on vddd |
| dowsa_adc | vinp vinn clk trim_lc[4:0] trim_vco[4:0] pwm tapq[29:0] vdda vssa vddd vssd | Analog top |

Buses are flattened in the netlists, MSB first (trim_vco4 to trim_vco0, tapq29 to tapq0). tapq[14:0] are
ring P's taps 14 to 0 and tapq[29:15] ring N's. Both trims scale their element by (16 + code) / 27, and
the typical code is 11.

## Benches

| Bench | Form | Prints |
|---|---|---|
| convert | `bench/convert.py`: trims from short block runs, a 24-clock settling run whose end state seeds three DC runs (-50 %, 0, +50 % of 1 Vpp differential) of 10 warm-up and 120 converted clocks, the decimator arithmetic on the sampled taps | code_step_min, power_mw, tapq_delay_min_ns, tapq_delay_max_ns |
| pwm | `bench/pwm.py`: TRIM_LC from runs at codes 0, 11 and 31, zero input from a latched state, loaded by the ring pair | lc_freq_mhz, lc_ratio_distance, offset_mv, the drift figures |
| vco | `bench/vco.py`: TRIM_VCO by the calibration rule, level steps from the comparator, SAFFs on the taps | f_low_ratio, f_high_ratio, settle_ns, SAFF decision counts, the drift figures |
| integ | `bench/integ.sp`: loop gain by Tian's method in the integrator, DM and CM | pm_dm_deg, pm_cm_deg |
| bias | `bench/bias.sp`: supply ramp from zero | start_us |

The decimator arithmetic (`dowsa/decim.py`) is the one that the RTL will implement: each 15-bit word is
decoded to a state 0 to 29 (odd taps inverted, ones counted, tap 0 giving the half period), the advance is
taken modulo 30, each ring passes a 4-tap and a 5-tap moving sum at 160 MHz, ring N is subtracted from
ring P, and sinc2 decimates by 40. The gain is 32000 LSB per state a clock, so full scale is near
+-410000 LSB at 1.8 V.

## CPU

Times of each bench at the typical corner, from the same CI run, in CPU minutes of ngspice (one thread a
run) and wall minutes with the bench's own parallel runs.

| Bench | CPU at tt | Wall at tt |
|---|---|---|
| convert: trim searches and settling run | 6.7 min | |
| convert: each DC run of 130 clocks (10 warm-up, 120 converted) | 9.2 min at most (limit 10) | |
| convert: whole bench | 35.7 min | about 13 min, measured with other runs on the machine |
| pwm: searches, trimmed run and two drift runs | 5.9 min | |
| pwm with its 6 mismatch samples, as signoff runs it at tt | 10.9 min | 2.8 min |
| vco: trim search, settling, sampling and drift runs | 7.3 min | 4.2 min, over the 3 minutes planned |
| integ | 3 s | 3 s |
| bias | 4 s | 3 s |

The whole of `bash .ci/run` took 23 minutes of wall time and 173 CPU minutes on 8 cores.

## Folders

| Folder | Holds |
|---|---|
| cir/ | One subcircuit a file: the five leaf cells listed to signoff, and the three parents |
| bench/ | ngspice decks and the scripts of the command benches |
| dowsa/ | Python: sizing tables, ngspice runner, decimator arithmetic, loop and ring measurements, the ideal-loop reference |
| signoff/ | dowsa.toml, the copy of the locked limits, the pending list |
| tests/ | pytest cases, and tests/faults/ with the deliberate test-bug patches |
| doc/ | design_review.rst, design_notes.md |
