# LIZFA

LIZFA is a 6-bit, 100 MS/s folding and interpolating ADC on SKY130 that trims the offsets of its fourteen StrongARM comparators at start-up. It digitizes sensed rail voltages for droop telemetry beside the cores of an inference accelerator, while its 1.8 V analog supply carries switching noise. The input is 0.8 Vpp differential about 1.10 V, one LSB is 12.5 mV, and the references come from the system as vrefh = 1.400 V and vrefl = 0.800 V.

The fine path folds twice. Four first-stage folding blocks of cross-coupled pairs (folding factor 4) are amplified and drive two transistor-differential-pair (TDP) folders, whose resistive tails follow the square of their input and so double the folding rate to 8. An amplifier and NMOS source followers drive a 4x resistive ring whose sixteen taps feed eight fine comparators. A coarse flash of three preamplified comparators, two range comparators and one sync comparator on a first-stage fold complete the code. After reset the logic calibrates every comparator with a majority-voted binary search on a two's complement 5-bit capacitive trim, then encodes the cyclic fine code.

## 1. Block diagram

```
 vinp,vinn ─┬─> preamp x5 ─> follower x10 ─> comparator x5 (coarse 16/32/48, range -2/66) ──┐
            │                                                                                │
 vrefh ── refladder (25 taps, 0.800 to 1.400 V) ── taps to preamps and fold1                 │
 vrefl ─┘   └─> fold1 x4 ─> amp x4 (FB0..FB3) ─┬─ FB2 ─> follower x2 ─> comparator (sync) ──┤
                                               │   (FB0, FB1, FB3 carry equal dummy loads)   │
                FB0,FB2 ─> tdp A   FB1,FB3 ─> tdp B ─> amp x2 ─> follower x4 ─> interp       │
                                                           ring taps ─> comparator x8 (fine) ─┤
 clk ─> clkbuf ─> clkc (coarse, range), clks (sync), clkf (fine)           bias ─> tails    │
 rst_n, clk ─> lizfa_logic (cal FSM, trim[69:0], cal, encoder) <───────────────────────────────┘─> code[5:0]
```

## 2. Results

The following table gives the figures of the current design. Every figure is from the schematic (hand-written SPICE with junction areas and estimated wire loads) in ngspice with the kit's models; no layout is drawn yet and the model is not built, so no figure comes from an extracted layout or the model. The run named is a bench of `signoff sim signoff/lizfa.toml BENCH --corner CORNER`.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Calibration, clocks from reset release | 44 | at most 48 | adc, tt | schematic |
| Staircase levels checked | 20 | at least 20 | adc, tt | schematic |
| Levels with a wrong code (23 levels) | 4, unmet | 0 | adc, tt | schematic |
| Comparators that never change state | 0 | 0 | adc, tt | schematic |
| Supply and reference power, converting | 7.56 mW | at most 12 mW | adc, tt | schematic |
| Comparator input common modes | 582 to 595 mV (12.9 mV spread) | within 50 mV of each other | adc, tt | schematic |
| Calibration clocks, 40 mVpp 33 MHz ripple | 44 | at most 48 | adc_ripple, tt, slow and fast | schematic |
| Wrong codes with ripple | 4 at tt, 0 at slow, 19 at fast, unmet | 0 | adc_ripple, tt, slow and fast | schematic |
| Residual comparator offset, 30 samples | 2.77 mV worst at tt, 4.17 mV at slow, unmet | at most 3 mV | comparator_trim, tt and slow | schematic |
| Trim range, 30 samples | 45.1 mV smallest (slow) | at least 36 mV | comparator_trim, tt and slow | schematic |
| Trim step | 3.4 to 3.5 mV | 2.4 to 5 mV | comparator_trim, tt | schematic |
| Raw comparator offset, 30 samples | 15.8 mV worst, 6.0 mV sigma | reported | comparator_trim, tt | schematic |
| Interpolated crossing gaps, no mismatch | 0.90 to 1.11 LSB | 0.5 to 1.5 LSB | core_dc deck in plain ngspice, tt | schematic |
| Supply rejection at 33 MHz, first two crossings, no mismatch | 40.3 and 44.4 dB | at least 30 dB | core_psrr deck in plain ngspice, tt | schematic |
| Bias start-up, worst of 10 ns and 100 us ramps | 152 ns | at most 1000 ns | bias_startup, slow | schematic |

The converter, ripple and trim figures are from one `signoff run signoff/lizfa.toml` in CI, and the crossing gaps and rejection from plain ngspice runs of the core decks at tt without mismatch, because under signoff those runs step gmin at every sweep point and do not finish within their limit. Rows still open stand in signoff/pending with their reasons, and doc/design_notes.rst records the failures met and the attempts on the code errors.

## 3. Use

The converter at the typical corner, with its figures printed:

    make adc

The tests, which CI runs:

    make test

CI (`.ci/run`) builds the logic image, runs `make test`, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## 4. Tools

| Tool | Use |
|---|---|
| signoff | sign-off of every specification row; only its last line SIGNOFF PASS is signed off |
| ngspice 45 | transistor benches, with d_cosim for the logic |
| Icarus Verilog 13 | logic image for d_cosim and the logic tests |
| Python 3 with pytest and numpy | measurement scripts and their tests |

The kit is sky130A under $PDK_ROOT, with the combined device models.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the core parent and the analog top lizfa |
| rtl/ | calibration and encoder logic, d_cosim wrapper |
| benches/ | ngspice decks and their includes |
| scripts/ | measurement scripts and the stimulus generator |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | tests of the logic and of every measurement script |
| doc/ | datasheet notes, plan review and design notes |
