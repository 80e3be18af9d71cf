# LIZFA

LIZFA is a 6-bit, 100 MS/s folding and interpolating ADC on SKY130 that trims the offsets of its fourteen StrongARM comparators at start-up. It digitizes sensed rail voltages for droop telemetry beside the cores of an inference accelerator, while its 1.8 V analog supply carries switching noise. The input is 0.8 Vpp differential about 1.10 V, one LSB is 12.5 mV, and the references come from the system as vrefh = 1.400 V and vrefl = 0.800 V. The reference ladder between them, 4.8 kOhm nominal, draws 125 uA from the two sources. Every figure here is taken with reference sources of 20 Ohm a side. A larger source resistance compresses the range, and the code centres nearest its ends are the first to read one code off.

The fine path first amplifies the input against 24 references 4 LSB apart in a preamplifier array whose neighbouring outputs are joined by averaging resistors, which divides the cells' random offsets. Four folding blocks of single pairs (folding factor 4) take every fourth array output and drive two transistor-differential-pair (TDP) folders, whose resistive tails follow the square of their input and so double the folding rate to 8. An amplifier and NMOS source followers drive a 4x resistive ring whose sixteen taps feed eight fine comparators. A coarse flash of three preamplified comparators, two range comparators and one sync comparator on a first-stage fold complete the code. The comparator clocks are staggered by the path delays. After reset the logic calibrates every comparator with a majority-voted binary search on a two's complement 5-bit capacitive trim, then encodes the cyclic fine code. The conversion in the clock right after a step of many LSB can read one code off, so the staircase figures below are read on the second clock of each level. The second-stage folder core (TDPs, amplifiers, followers and ring) is drawn in Magic, and every deck simulates its extracted netlist.

## 1. Block diagram

```
 vinp,vinn ─┬─> preamp x5 ─> follower x10 ─> comparator x5 (coarse 16/32/48, range -2/66) ───┐
            │                                                                                 │
 vrefh ── refladder (25 taps, 0.800 to 1.400 V) ── taps to preamps and prearray               │
 vrefl ─┘   └─> prearray (24 precells, averaged) ─> fold1 x4 (FB0..FB3) ─┬─ FB2 ─> follower x2 ─> comparator (sync)
                                      pbias ─> fold1 PMOS sources        │  (FB0, FB1, FB3 carry equal dummy loads)
      core (drawn): FB0,FB2 ─> tdp A   FB1,FB3 ─> tdp B ─> amp x2 ─> follower x4 ─> interp    │
                                                      ring taps ─> comparator x8 (fine) ──────┤
 clk ─> clkbuf ─> clkc (coarse, range), clks (sync, later), clkf (fine, last)    bias ─> nbias, pbias
 rst_n, clk ─> lizfa_logic (cal FSM, trim[69:0], cal, encoder) <──────────────────────────────┘─> code[5:0]
```

## 2. Results

The following table gives the figures of the current design. Figures are from the schematic (hand-written SPICE with junction areas and estimated wire loads) in ngspice with the kit's models, except that every deck simulates the folder core from its extracted layout (Magic, capacitance only), so the crossing and rejection rows come from the extracted core inside the schematic chain. The model is not built, so no figure comes from it. Each run named is the bench of that name in signoff/lizfa.toml (adc through signoff/include/lizfa_design.toml, which signoff/lizfa_mismatch.toml includes too) or signoff/core.toml, run by `signoff sim CONFIG BENCH --corner CORNER` and again in CI by `signoff run`, except path_ac, which no row uses, so CI does not run it.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Calibration, clocks from reset release | 44 | at most 48 | adc, tt | schematic, extracted core |
| Staircase levels checked, read on the second clock of each level | 20 | at least 20 | adc, tt | schematic, extracted core |
| Levels with a wrong code (23 levels), read on the second clock of each level | 0 | 0 | adc, tt | schematic, extracted core |
| Comparators that never change state | 0 | 0 | adc, tt | schematic, extracted core |
| Supply and reference power, converting | 9.85 mW | at most 12 mW | adc, tt | schematic, extracted core |
| Comparator input common modes | 522 to 557 mV at tt, 477 to 524 at slow, 506 to 539 at fast | within 50 mV of each other | adc, tt; adc_ripple, slow and fast | schematic, extracted core |
| Levels with a wrong code after calibration under mismatch (known_offsets), read on the second clock of each level | 1 in each of 2 samples, open: in most mismatch samples some interpolated crossing sits more than half an LSB from its place, so a code centre next to it reads the neighbouring code | 0 | adc, tt, samples 1 and 2, signoff/lizfa_mismatch.toml | schematic, extracted core |
| Calibration clocks, levels and idle comparators, 40 mVpp 33 MHz ripple, levels read on the second clock of each level | 44, 20 and 0 | 48, 20 and 0 | adc_ripple, tt, slow and fast | schematic, extracted core |
| Levels with a wrong code, with ripple, read on the second clock of each level | 0 | 0 | adc_ripple, tt, slow and fast | schematic, extracted core |
| Residual comparator offset, 10 samples | 1.92 mV at tt, 1.55 mV at slow, 2.39 mV at fast (worst) | at most 3 mV | comparator_trim, tt, slow and fast | schematic |
| Trim range, 10 samples | 48.1 mV at tt, 38.6 mV at slow, 65.4 mV at fast (smallest) | at least 36 mV | comparator_trim, tt, slow and fast | schematic |
| Trim step | mean 3.21 to 3.38 mV at tt, 2.58 to 2.70 at slow, 4.34 to 4.56 at fast over 10 samples; local steps at fast 4.23 to 4.79 mV without mismatch | 2.4 to 5 mV | comparator_trim, 10 samples, and a local-step run at 0.475 to 0.575 V, tt, slow and fast | schematic |
| Interpolated crossing gaps, no mismatch | 0.95 to 1.01 LSB at tt, 0.95 to 1.03 at slow, 0.92 to 1.05 at fast | 0.5 to 1.5 LSB | core_dc, tt, slow and fast | extracted core |
| Interpolated crossing gaps, 10 samples | 0.70 to 1.30 LSB at tt, 0.69 to 1.27 at slow, 0.69 to 1.33 at fast | 0.5 to 1.5 LSB | core_dc, tt, slow and fast | extracted core |
| Smallest slope at a fine comparator input, 10 samples | 49.4 mV per LSB at tt, 48.1 at slow, 50.2 at fast | at least 25 mV per LSB | core_dc, tt, slow and fast | extracted core |
| Drawn core alone, gap error, no mismatch | 0.018 LSB at tt, 0.017 at slow, 0.023 at fast | at most 0.5 LSB | core_alone, signoff/core.toml | extracted core |
| Drawn core area | 23,766 um2 | none | layout/core.tcl, pex under signoff/core.toml | extracted layout |
| Supply rejection at 33 MHz, 10 samples | 39.2 dB at tt, 35.8 dB at slow, 43.4 dB at fast (worst) | at least 30 dB | core_psrr, tt, slow and fast | extracted core |
| Clock stagger against the path lags at 62 MHz | clks within 0.25 ns, clkf within 0.31 ns | within 0.5 ns | path_ac and a clkbuf run, tt, slow and fast | schematic, extracted core |
| 2 LSB/ns ramp through the coarse thresholds, 15 samples | every code 1 or 2 high (a fixed aperture delay of 0.5 to 1 ns), none a period off | none a period off | make ramp, slow | schematic, extracted core |
| Fine path poles at slow | fold node 97.5 MHz, TDP drains 161 MHz, amplifier outputs 182 MHz | 90 and 150 MHz | path_ac, slow | schematic, extracted core |
| Bias start-up, worst of 10 ns and 100 us ramps | 224 ns at tt, 272 ns at slow, 179 ns at fast | at most 1000 ns | bias_startup, tt, slow and fast | schematic |

The drawn core is shown in doc/core_layout.png. Rows still open stand in signoff/pending with their reasons, and doc/design_notes.rst records the failures met on the way, the crossed-corner runs, the simulation checks and each bench's CPU time. doc/design_review.rst gives the findings of the plan and first-cut reviews and what covers each.

## 3. Use

The converter at the typical corner, with its figures printed:

    make adc

The tests, which CI runs:

    make test

Both build the logic image, and make adc also the drawn core, and both install the Python packages of requirements.txt where they are missing. CI (`.ci/run`) builds everything from source (`make all`), runs `make test`, runs `signoff run` on every configuration in signoff/, all at once, and prints signoff/pending and its own run time. signoff/lizfa.toml holds the specification's rows, signoff/core.toml the drawn core's, and signoff/lizfa_mismatch.toml the calibration under mismatch (known_offsets).

The following make targets are records kept outside CI.

| Target | Run |
|---|---|
| `make layout` | draws the folder core from layout/core.tcl into build/layout/core.gds |
| `make layout_png` | renders doc/core_layout.png from that GDS |
| `make sensitivity` | front-end sensitivity, one device perturbed by 2 mV or 1 % at a time, at tt and slow |
| `make ramp` | the converter at slow with a 2 LSB/ns ramp through the coarse thresholds |
| `make prearray`, `make psrr_top`, `make stimulus` | regenerate the generated netlists and stimulus |

## 4. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row; only its last line SIGNOFF PASS is signed off |
| ngspice 45 | transistor benches, with d_cosim for the logic |
| Icarus Verilog 13 | logic image for d_cosim and the logic tests |
| Magic and netgen | the drawn core (make layout), its extraction and LVS under signoff |
| KLayout (Python module of $PYTHON_EXE) | DRC under signoff and the layout picture |
| Python 3 with pytest and numpy (requirements.txt) | measurement scripts and their tests |

The kit is sky130A under $PDK_ROOT, with the combined device models.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the parents prearray and core, and the analog top lizfa |
| layout/ | Magic Tcl script of the drawn folder core |
| rtl/ | calibration and encoder logic, d_cosim wrapper |
| benches/ | ngspice decks and their includes |
| scripts/ | measurement scripts, generators of netlists and stimulus, the layout picture |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | tests of the logic and of every measurement script |
| doc/ | datasheet notes, plan review and design notes |
