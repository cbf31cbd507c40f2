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
are schematics with estimated wire loads. Every figure below comes from one clean-clone `bash .ci/run` of
commit 7876690 with HOME empty (exit 0; SIGNOFF OPEN for signoff/dowsa.toml, SIGNOFF PASS for the ring
pair's own configuration; 47.2 minutes and 293.1 CPU-minutes on 8 cores), at the three locked corners: tt 1.80 V 27 C, ss 1.71 V -40 C with high R and C,
ff 1.89 V 85 C with low R and C. doc/records holds that run's figures, and doc/datasheet.md is made from
them. Model figures come from the real-number model with the parameters that the model bench measured on
the blocks at the same corner; the logic's come from Icarus and from the routed design. Each trim is found
at its corner by the rule that the calibration logic applies, from a run at code 11 and a confirming run.

| Row | Limit | tt | ss | ff | Bench | Source | State |
|---|---|---|---|---|---|---|---|
| Convert: least code step, DC at -50 %, 0, +50 % | 1 LSB min | 172283 | 149386 | 193884 | convert | schematic, pair extracted | met |
| Convert: codes at -50 %, 0, +50 % | | -172284, -1, 172677 | -149434, -48, 149649 | -194234, -350, 193722 | convert | schematic, pair extracted | |
| Gain against the model (slope from -50 to +50 %), the model's rings from the pair's own runs | 3 % max | -0.46 | 0.08 | -1.52 | convert | transistors against model | met |
| The same against a model with levels fitted to the DC runs (printed) | | 0.85 | 0.47 | 0.66 | convert | transistors against model | printed |
| Limit cycle at zero input, trimmed | 24 MHz min | 45.68 | 45.85 | 45.62 | pwm | schematic, pair extracted | met |
| Distance of fclk / f_lc from an integer | 0.1 min | 0.498 | 0.490 | 0.493 | pwm | schematic, pair extracted | met |
| Low ring over fclk | 0.2 min | 0.338 | 0.378 | 0.299 | vco | extracted | met |
| High ring over fclk | 0.9 max | 0.757 | 0.720 | 0.803 | vco | extracted | met |
| High ring, ring pair alone (own configuration) | 0.9 max | 0.754 | 0.723 | 0.800 | ring | extracted | met |
| Ring current within 1 % after a level step | 1 ns max | 1.82 (both rings 1.51 to 1.82) | 101.1 | 102.0 | vco | extracted | open, out of reach |
| Phase margin, differential loop, TRIM_LC 0 and 31 | 55 deg min | 70.7 | 86.2 | 60.2 | integ | schematic | met |
| Phase margin, common-mode loop, TRIM_LC 0 and 31 | 55 deg min | 67.1 | 69.2 | 64.1 | integ | schematic | met |
| Bias start-up from a supply ramp, ring lines included | 5 us max | 3.12 | 3.83 | 2.63 | bias | schematic | met |
| Power without the decimator | 4.5 mW max (tt) | 3.66 | 2.72 | 4.98 | convert | schematic, pair extracted | met at tt |
| SFDR at -3 dBFS, worse of 0.67 and 0.3 MHz | 66 dB min | 79.0 | 82.0 | 78.3 | model | model | met |
| SFDR with the lag asymmetry moved by minus and plus two standard errors (printed) | | 73.8 and 78.9 | 73.1 and 75.7 | 69.6 and 78.8 | model | model | printed |
| Lag asymmetry Δ in the model, with its standard error (printed) | | -9.9 +- 4.2 ps | -3.4 +- 9.1 ps | -10.9 +- 8.9 ps | model | extracted pair | printed |
| SNDR at -3 dBFS, worse of 0.67 and 0.3 MHz | 58 dB min | 58.33 | 58.69 | 58.23 | model | model, noise estimated | met |
| SFDR, 6 mismatch samples at tt | 66 dB min | 62.9 to 77.6 | | | model | model | missed at sample 1, pending |
| SFDR and SNDR stretch | 72 and 62 dB (stretch) | | | | model | model | SFDR met at every corner, SNDR not met |
| In-band input-referred noise, estimate from .noise | printed | 51.8 uV | 52.3 uV | 48.8 uV | model | .noise | printed |
| Input offset, untrimmed, sigma of 6 mismatch samples | printed | 1.8 mV | | | pwm | schematic, pair extracted | printed |
| Decimator against the model, word for word | 0 failures | 0 of 1958 words | | | decim | RTL | met |
| Reset test, unknown output bits | 0 | 0 | | | decim | RTL | met |
| Setup slack at 160 MHz, ss 1.60 V -40 C, 5 % derate | 0 ns min | 0.43 | | | flow | routed logic | met |
| Hold slack, ff 1.95 V -40 C, 5 % derate | 0 ns min | 0.17 | | | flow | routed logic | met |
| Routing violations | 0 | 0 | | | flow | routed logic | met |

The model's SNDR is set by quantization with the comb and stagger (about 61 dB at these parameters) and by
the estimated noise of the ring bias lines, which moves both rings alike and so multiplies the signal. The
model now carries that noise in full: 1.22e-3 rms in the band at tt from .noise, with both rings' starve
gates on the lines and a corner near 1.7 MHz. The front end adds 34 uV. The tones alone give 58.33 and 58.82 dB
at 0.67 and 0.3 MHz at tt, and the idle record's largest in-band tone is -77.6, -69.8 and -80.7 dBFS at tt, ss
and ff. The model's SFDR is set by the rings' lag asymmetry, which the model bench reads from the ring pair
driven at two PWM rates and from four level steps a direction, combined by their errors. Mismatch sample 1
reads -54.6 +- 13.2 ps, with both readings agreeing, and its SFDR is 62.9 dB against the 66 dB row, which
stands in the pending list.

Read over whole PWM periods, the transistors' P + N changes by +0.15, -0.01 and -0.05 % from zero to plus and
minus 50 % at tt, ss and ff, within the 0.01 to 0.04 states a clock that each run's halves differ by, and the
even-order part of P - N is 0.19, 0.01 and 0.21 % (row met). `make linearity` (doc/linearity.md) fits the
static transfer from seven inputs at each corner: on transistors it gives HD3 of -49.3 dBc at -3 dBFS at ss,
well above the -71 dBc that the reading resolves there, while the model gives -123 dBc. The model that the
SFDR row is judged on therefore lacks a third-order error of the rings at ss, which the pending list states.

The three planted faults are caught: the comparator's cross pair wired as diodes (lc_freq), the ctln
driver's PMOS drawn with L = 1.5 um (model_sfdr; `signoff sim` of the model bench at tt on a patched copy gave 27.97 dB) and the advance kept modulo 32 in the RTL
(decim_bench). The layout fault of the pair's own configuration is caught by LVS.

The project adds rows of its own, from the reviews of the plan and of the first cut:

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| High ring at the other supply and temperature extreme, code kept | 0.9 max | 0.763 | 0.820 | 0.803 | vco | met |
| Low ring at the other extreme, code kept | 0.2 min | 0.307 | 0.378 | 0.299 | vco | met |
| Limit-cycle distance at the other extreme, code kept | 0.1 min | 0.012 | 0.017 | 0.425 | pwm | open, out of reach |
| Clocks to 64 valid words from a three-edge start | 100 max | 10 | 29 | 4 | vco | met |
| Sampled-tap change after its sampling edge, latest seen in the convert bench's three DC runs | 2.8 ns max | 1.34 | 3.49 | 0.88 | convert | open at ss |
| Sampled words with more or less than one edge | 0 | 0 | 0 | 0 | convert | met |
| Even-order part of P - N over whole PWM periods at -50 %, 0, +50 % | 0.5 % max | 0.19 | 0.01 | 0.21 | convert | met |
| Wrong SAFF decisions near rising and falling crossings (of about 280) | 0 | 2 and 1 | 6 and 3 | 0 and 1 | vco | open |
| Worst deviation of TRIM_VCO from (16 + code) / 27 | 3 % max | 0.60 | 0.41 | 0.91 | trim | met |
| TRIM_VCO monotonic | 1 | 1 | 1 | 1 | trim | met |
| Lower low ring, code 11, 6 mismatch samples | 0.2 min | 0.273 | | | mismatch | met |
| Higher high ring, code 11, 6 mismatch samples | 0.9 max | 0.756 | | | mismatch | met |
| Ring P against ring N, sigma of 6 samples, low and high level (printed) | | 0.29 and 0.25 % | | | mismatch | printed |
| Invalid sampled words, 6 mismatch samples | 0 | 0 | | | mismatch | met |

The samplers' aperture delays for rising and falling tap crossings, which the model takes, are 81 and 84,
215 and 191, and 43 and 50 ps at tt, ss and ff (model bench, ring P's SAFFs on taps 0 and 2), each known to
about 25 ps at ss. In the convert bench's three DC runs the sampled taps changed 0.74 to 3.49 ns after their
sampling edge over the corners. The latest is a sample of a tail of slow SAFF decisions, not a bound. The flow
uses 0.74 and 3.74 ns as input delays.

Each block's shortest bench also ran once at eleven crossed corners of process, supply, temperature and
R and C (`make crossed`, results in doc/crossed_corners.md, on these circuits, with the bias bench's former
2 pF stand-in on the ring lines). The bias, TRIM_VCO, integrator and ring-deck rows were met at all eleven;
the pwm and mismatch benches were not rerun there on these circuits, and the model was not run there
(design review, Crossed corners).

What is open, and why, is listed in `signoff/pending`, which CI prints.

Only the last line `SIGNOFF PASS` of `signoff run` means signed off. While any row or part stands in
`signoff/pending`, the run ends with `SIGNOFF OPEN`.

## Using it

The project needs the `signoff` command (the sign-off tool installed on the design machines), ngspice 45,
Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`,
and the SKY130 PDK in `$PDK_ROOT` (sky130A with sky130_fd_sc_hd). Each of these two commands installs the Python packages it
uses and runs on a fresh machine:

```
make convert        # draws the ring pair, then the whole converter on transistors at tt through signoff,
                    # printing each stage (trims, settling run, DC runs, the model) as it ends
bash .ci/run        # the tests: pytest, the pending list, then signoff run on every configuration
```

`make convert` ends with the trims, the three codes and every row that missed, each with the pending-list key
that covers it. It exits 0 when the converter ran, and fails only when a run failed or a missed row is not on
`signoff/pending`. It takes about 10 minutes on 8 cores, most of it one DC run.
`signoff sim signoff/dowsa.toml convert --corner ss_1v71_m40C --samples 0` runs another corner. Other targets:

| Target | What it does |
|---|---|
| `make layout` | Draws the ring pair into build/layout/dowsa_vco_pair.gds |
| `make tables` | The gm/ID and inverter delay tables (build/tables) that the size comments in `cir/` cite |
| `make crossed` | Each block's shortest bench at the eleven crossed corners, into doc/crossed_corners.md (outside CI) |
| `make even-order` | The converter at ss from -75 to +75 % of full scale, into doc/even_order_ss.md (outside CI) |
| `make linearity` | The converter at -75 to +75 % of full scale in 25 % steps at tt, ss and ff, each ring's phase over whole PWM periods, HD2 and HD3 at -3 dBFS from the static transfer on transistors and model, into doc/linearity.md (outside CI, about 65 CPU-minutes a corner) |
| `make loads` | Each tap's extracted load in both rings, after the pair's extraction (part of `make check`) |
| `make model` | Compiles the real-number model in Icarus |
| `make rtl` | Compiles the logic with its testbench, lints it in Verilator and synthesises it in Yosys (no latch allowed) |
| `make flow` | The logic through the stock OpenROAD flow, timed at the slow and fast Liberty |
| `make record RUN=clone` | Copies the figures of a whole signoff run in that clone into doc/records |
| `make sweeps` | The model's SNDR and SFDR against level and tone frequency from the recorded tt parameters, into doc/records |
| `make datasheet` | doc/datasheet.md and its plots from doc/records |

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

The logic is synthesisable SystemVerilog in `rtl/`, for sky130_fd_sc_hd at 160 MHz:

| Module | Ports | Design |
|---|---|---|
| dowsa_decim | clk rst_n tapq[29:0] data[19:0] data_valid invalid_count[15:0] advance_sum[5:0] locked | Captures ring P's word on the next rising edge and ring N's on the next falling edge (then retimed), checks each word for one edge, decodes it, holds an invalid word's state at the last advance, the modulo-30 advance, the 4-tap and 5-tap comb, P minus N, sinc2 by 40 with integrators split into 7-bit parts |
| dowsa_cal | clk rst_n start pwm advance_sum locked trim_lc[4:0] trim_vco[4:0] busy done error | After 64 valid words in a row: TRIM_VCO upward from code 0 to the first code whose two rings advance 33 states a clock or the one below, 32 clocks of wait and 64 of count a code; TRIM_LC by successive approximation on the rising edges of the synchronised PWM divided by two over 1024 clocks, nearest fclk / 3.5. The input must be idle from start to done. Where no lock arrives within 1024 clocks of a wait (sampled words with other than one edge), done rises with error and both trims keep their reset code 11. A ring that stops with its taps holding one edge still gives valid words, so the search then ends without error, at TRIM_VCO 0 when both rings stop |
| dowsa_sync | clk rst_n in out | Two-flop synchroniser |
| dowsa_logic | clk rst_n tapq[29:0] pwm cal_start data[19:0] data_valid invalid_count[15:0] trim_lc[4:0] trim_vco[4:0] cal_busy cal_done cal_error | Top of the logic, joined to the analog top's pins |

The real-number model in `model/` (Icarus, `iverilog -g2012`) carries the converter as its equations: the
input network, the active-RC integrator with the op-amp's DC gain and GBW, the comparator's two thresholds
and delays, the rails as feedback levels, each ring's own levels scaled by TRIM_VCO, each ring's settling
after a level change (a fast part for each direction and the bias lines' slow part), the samplers' apertures
for rising and falling crossings, 30 states a cycle with ring N read on the falling edge, and seeded noise
sized from .noise (the front end's, each ring's own and the bias lines' common noise with its corner).
`dowsa_decim_model` is its decimator, in plain integer arithmetic, checked against `dowsa/decim.py`.

Buses are flattened in the netlists, MSB first (trim_vco4 to trim_vco0, tapq29 to tapq0). tapq[14:0] are
ring P's taps 14 to 0 and tapq[29:15] ring N's. Both trims scale their element by (16 + code) / 27, and
the typical code is 11. vddp and vssp (vddn and vssn) carry ring P's (ring N's) starve devices and clamps,
so a testbench can read each ring's current; the top ties them to vdda and vssa.

## Ring pair layout

![Ring pair layout](doc/dowsa_vco_pair_layout.png)

`layout/dowsa_vco_pair.py` draws the pair with gdstk, taking every device size from
`cir/dowsa_vco_pair.sp`. Each column reads dummy, P, N, N, P, dummy from the bottom, the rows flip so
n-wells and p-taps are shared, the drivers sit at the right, the bias and vm capacitors above the array,
and one p-tap guard ring on vssa surrounds it all. The pair measures 182.9 x 203.3 um (37187 um2). Taps 7
and 14 carry the fold and wrap wires, so they have no tap capacitor and the others' are sized to match them;
a met1 plate on each fold wire evens tap 7, so every tap of both rings carries 18.70 to 18.83 fF at tt
(`make loads` prints them from the extraction). A second live replica in ring N's rows mirrors the one beside
ring P, and ring N's switch buses run over ring P's rows, so both rings' switch nets carry about 131 fF. The
MIM on the other taps follows the R and C corner where the wire does not, so taps 7 and 14 differ from the
others by about 2 fF at ss and ff. The planted fault
`tests/faults/layout_wrap_crossed.patch` joins the two rings into one of 30 stages, which LVS catches.

## Benches

| Bench | Form | Prints |
|---|---|---|
| convert | `bench/convert.py`: both trims from the PWM loop at zero input (`dowsa.limit_cycle.trims`), a 12-clock settling run started beside the trims' confirming run, the ring pair's own run as the model bench makes it, three DC runs (-50 %, 0, +50 % of 1 Vpp differential) of 10 warm-up and 120 converted clocks seeded from the settling run's end state, each ring's word read one clock after its sampling edge as the decimator captures it, the decimator arithmetic, each ring's phase at every rising PWM edge from its interpolated tap crossings (`dowsa/phase.py`), and the model on the same three inputs with its ring levels and lags from the ring pair's run, the feedback at the rails and C_int from the trims' loop run; a second model with the levels fitted to the DC runs is printed beside it and gates nothing | code_step_min, gain_error_pct, power_mw, tapq_delay_min_ns, tapq_delay_max_ns, invalid_words, even_order_pct (P - N over whole PWM periods), P + N and P - N at each input with their halves' difference, common_change_*_pct, the same from the model, fit_* |
| pwm | `bench/pwm.py`: TRIM_LC (with TRIM_VCO) from the loop at code 11 and a confirming run, zero input from a latched state, loaded by the ring pair, then the two drift runs at the kept codes | lc_freq_mhz, lc_ratio_distance, offset_mv, the drift figures |
| vco | `bench/vco.py`: TRIM_VCO from held runs at code 11 and at the code that the rule gives, level steps from the comparator read at each ring's own rail pins with 100 ns holds, a three-edge start under the PWM (100 clocks, 170 where those do not decide), clocked SAFFs, the samplers' aperture | f_low_ratio, f_high_ratio, settle_ns, settle_former_ns, clocks_to_valid, SAFF decision counts, aperture_rising_ps, aperture_falling_ps, the drift figures |
| mismatch | `bench/mismatch.py`: both rings at both levels at code 11 and 14 clocked words, run on six mismatch samples at tt | f_low_ratio, f_high_ratio, ring_mismatch_low_pct, ring_mismatch_high_pct, invalid_words |
| trim | `bench/trim.sp`: all 32 TRIM_VCO codes in one transient | trim_vco_dev_pct, trim_vco_monotonic |
| integ | `bench/integ.sp`: loop gain by Tian's method in the integrator with the front end's own C_int at TRIM_LC codes 0 and 31, DM and CM | pm_dm_deg, pm_cm_deg |
| bias | `bench/bias.sp`: supply ramp from zero | start_us |
| model | `bench/model.py`: both trims from the PWM loop at zero input, then one run of the ring pair from the comparator's drivers (`dowsa/blocks.py`): two 80 ns holds for the levels and the bias lines' slow part, four level steps of each direction for the mean lag, and the comparator ramped through its thresholds at about 31 and 46 MHz, whose whole-period ring frequencies give each ring's tau_down - tau_up (combined with the steps' by their errors); op-amp gain and GBW and the poly resistors by .ac and .op (`bench/model_opamp.sp`), the comparator's thresholds and delays on ramps at the integrator's slope (`bench/model_cmp.sp`), the samplers' apertures, .noise of the front end (`bench/model_noise.sp`) and of the starve devices with both rings' starve gates on the bias lines (`bench/model_starve.sp`); C_int set so the model's limit cycle matches the measured one; then the model at -3 dBFS with tones near 0.67 and 0.3 MHz, 4096 words, the worse tone again at the asymmetry's two-error bounds (2048 words), and an idle record (left out in mismatch samples) | sfdr_db, sndr_db (the worse tone), each tone's figures, sfdr_delta_minus_2se_db, sfdr_delta_plus_2se_db, delta_ps and delta_se_ps (also from each reading alone), idle_tone_dbfs, noise_uvrms, common_fm_noise_ppm, every model parameter |
| decim | `bench/decim.py`, no corners: dowsa_logic against the model's decimator word for word on a tone, the calibration to both ends of each trim and with a tone applied until start, a calibration with ring P's taps held all low after its start (cal_error and the reset codes), a three-edge start of 200 clocks, the reset test | failures, unknown_outputs, the codes found, invalid_words |
| flow | `flow/run.py`, no corners: the stock ORFS flow on sky130hd to the routed design (`flow/config.mk`, `flow/constraint.sdc`), then OpenSTA at ss 1.60 V -40 C and ff 1.95 V -40 C separately, each with a 5 % derate and parasitics extracted from the routed design | setup_slack_ns, hold_slack_ns, drc_violations |
| ring | `bench/ring.sp`, in `signoff/dowsa_vco_pair.toml`: the extracted pair alone on a fixture of kit diodes, its current searched to 33 states a clock | f_high_ratio, f_low_ratio, trim_code |

The decimator arithmetic (`dowsa/decim.py`) is the one that the RTL implements: each 15-bit word is
checked for exactly one edge (an invalid word is replaced by the last state plus the last advance, and
counted), decoded to a state 0 to 29 (odd taps inverted, ones counted, tap 0 giving the half period), the
advance is taken modulo 30, each ring passes a 4-tap and a 5-tap moving sum at 160 MHz, ring N is
subtracted from ring P, and sinc2 decimates by 40. The gain is 32000 LSB per state a clock, so full scale
is near +-410000 LSB at 1.8 V.

## CPU

CPU minutes of each bench (ngspice, Icarus and OpenROAD, one thread a run, and the bench's own Python) from the
clean-clone `bash .ci/run` of 7876690 on 8 cores, which took 47.2 minutes and 293.1 CPU-minutes in all (spec
check 2062 s, faults 556 s). Every command bench prints its own cpu_total_min, and `make record` keeps them with
the whole run's time in doc/records/cpu.csv. The machine was loaded to 13 to 16 during the spec check, and the CPU
of a bench rises with the load (the same benches took 35 to 47 % more CPU in a loaded run than in a quiet one),
so the table compares with single-corner runs at tt on the same machine, before and after the work of this
version.

| Bench | Runs | CPU a run | CPU in all | At tt, same machine, before and after |
|---|---|---|---|---|
| convert: trims, settling, the ring pair's run (new), op-amp and comparator, three DC runs, model | 3 corners | 30.9 to 33.2 | 95.2 | 29.26 and 29.69 |
| model: trims, the ring pair's run with the two PWM rates, apertures, other decks, Icarus with the two runs at the asymmetry's bounds (idle record left out in samples) | 3 corners, 6 samples | 9.0 to 11.5 | 91.3 | 5.07 and 6.12 (quiet machine) |
| vco | 3 corners | 8.8 to 9.3 | 27.2 | 9.07 and 8.76 |
| pwm | 3 corners, 6 samples | 0.7 to 3.6 | 14.4 | |
| mismatch | 6 samples | 2.5 to 3.1 | 17.0 | |
| flow | 1 | 12.2 | 12.2 | 12.49 (with cal_error) |
| decim | 1 | 0.8 | 0.8 | 0.8 |
| faults: the model bench at three corners, pwm at three, decim, and the pair's LVS | | | about 30 | |
| pytest (every core, one BLAS thread a process), tables, layout, tap loads, RTL checks, the bias, trim and integ decks, the pair's configuration | | | about 5 | |
| Whole run | | | 293.1 | |

The clean-clone run of 21e74e3 took 222.3 CPU-minutes on another machine with nothing else running, and the
same code took 293 on a third. From the single-corner runs above, this version adds about 1.05 CPU-minutes to a
model run at a corner (about 0.4 in a sample, which leaves out the idle record) and about 1.8 to a convert run,
some 14 CPU-minutes in a whole run with the model fault's three reruns.

## Folders

| Folder | Holds |
|---|---|
| cir/ | One subcircuit a file: the five leaf cells listed to signoff, and the three parents |
| bench/ | ngspice decks and the scripts of the command benches, the crossed-corner and ss sweeps |
| dowsa/ | Python: sizing tables, ngspice runner, decimator arithmetic, loop, ring and sampler measurements, the block runs of the model's parameters, the model runner, the ideal-loop reference, records and datasheet |
| model/ | The real-number SystemVerilog model, its decimator and its testbench |
| rtl/ | The decimator and calibration logic |
| tb/ | The Icarus testbenches of the logic |
| flow/ | The OpenROAD flow configuration, its SDC and run script |
| layout/ | The gdstk script of the ring pair and its picture |
| signoff/ | dowsa.toml, dowsa_vco_pair.toml, the copies of the locked limits, the pending list |
| tests/ | pytest cases, and tests/faults/ with the deliberate test-bug patches |
| doc/ | datasheet.md and its plots, design_review.rst, design_notes.md, the crossed-corner, ss sweep and linearity results, the layout picture, records/ with the figures of the run that the datasheet cites |
