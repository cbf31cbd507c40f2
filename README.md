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

RESULTS_TABLE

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
| dowsa_bias | vdda vssa ibop ibcmp vbp vbn vcm trim_vco[4:0] | Beta multiplier with start-up, 20 uA to op-amp and comparator, VDD/2 divider, ring mirror with 16 + code unit legs |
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

CPU_TABLE

## Folders

| Folder | Holds |
|---|---|
| cir/ | One subcircuit a file: the five leaf cells listed to signoff, and the three parents |
| bench/ | ngspice decks and the scripts of the command benches |
| dowsa/ | Python: sizing tables, ngspice runner, decimator arithmetic, loop and ring measurements, the ideal-loop reference |
| signoff/ | dowsa.toml, the copy of the locked limits, the pending list |
| tests/ | pytest cases, and tests/faults/ with the deliberate test-bug patches |
| doc/ | design_review.rst, design_notes.md |
