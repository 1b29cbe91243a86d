# Slice model

The real-number model of a bit slice is model/slice_model.sv. At each rising edge of CK it decides

Q = (dI + s Im - Ioff + n > 0)

where dI is the current of M1 less that of M2, Im is the margin current of the leg that MP or MN selects (s is +1 with MP high, -1 with MN high and 0 otherwise), Ioff is the imbalance at which the latch alone flips, and n is a fresh draw from a normal distribution of the noise sigma. V rises a resolve time after CK rises and falls a reset time after CK falls. All currents are in nA.

| Input | Meaning | Taken from |
|---|---|---|
| `difference_na` | dI, I(M1) - I(M2) | operating point of the slice with CK high, MP and MN low, DP and DN held at VDDA - 0.375 V |
| `margin_plus_na` | Im of the MP leg, added to dI | the same operating point with MP high, less dI |
| `margin_minus_na` | Im of the MN leg, taken from dI | dI less the same operating point with MN high |
| `offset_na` | Ioff | bisection on the latch between two mismatch-free sinks, as in `latch_offset` |
| `noise_na` | sigma of n | .noise of a copy of the current generation unit, integrated to 16 MHz |
| `seed` | noise stream | the sample's seed |

Each draw of n mixes the seed with the number of draws made so far (SplitMix64, then Box-Muller), so an instance's noise depends on its seed alone.

## Parameter extraction

benches/slice_parameters.spice extracts the parameters of the slice under test in its own ngspice run. The run holds every device of the bench in the same order as the screen, so the kit draws the same mismatch for each, and its own devices come after them. The slice's clock and margin selects are replaced by sources that are high in an operating point and step once in a transient.

The operating points hold DP and DN at the drain voltage of the middle of a decision through a 1 Ohm path. For the latch offset that path is raised to 1 TOhm, the slice's own pair is turned off by taking VBC to ground, and two mismatch-free sinks at the draw's held VBC discharge DP and DN instead. The gate imbalance of the sinks is bisected eight times within 10 mV, and the sinks' current difference at the final imbalance is read with the drains held again. A decision is read 400 ns after CK rises, because a die with a low VBC takes up to 200 ns. A step left unresolved, or a flip outside the searched range, leaves `offset_na` unprinted and fails the sample.

## Beside the transistor screen

`slice_screen` runs the parameter extraction on each of its 256 instances after the transistor screen's operating point. The model of the same instance then runs the same 24 decisions in Icarus (benches/model_screen.sv), and the bit and mask are judged by the same rule as the transistor screen. `disagree` is 1 when the transistors leave the bit unmasked and the model's bit differs, so the specification's model_disagreement is the share of all instances that do so, and model_masked is the transistors' masked share.

## Drift between corners

`model_params` extracts the parameters of 32 instances at each corner, and again at typical with the same draw, the rest of the typical corner and the typical operating point of the bias block. A threshold difference between the pair devices moves dI with gm/I, more at the cold corner and less at the hot one, and never changes its sign, so that part of the drift cannot flip a bit. It is found for each device by matching its typical current on the gate sweep of a mismatch-free device at typical (benches/gate_sweep.spice), which gives the threshold shift that alone would explain that current. The same shift on the corner's sweep gives the current that the device would carry at the corner if it differed in threshold only. `threshold_difference_na` is the difference of the two currents so found, and `drift_na` is the corner's dI less it, the part that comes from the current-factor, width and length mismatch. `drift_per_margin` divides its magnitude by the mean of the instance's two margins at the corner.

The project's row model_drift holds `drift_per_margin` within 0.5 at ss_cold and ff_hot in every draw, and model_offset_sigma holds the sigma of Ioff at typical within 6.7 nA, the 0.05 sigma(dI) of decide_offset.

The drift budget of 0.5 Im was set for a pair near balance, where both devices carry about I_C. The pair current is log-normal, so in some draws one device carries several times I_C, and a few per cent of current-factor, width and length difference on it is then more than half a margin. In the sign-off run model_drift is missed in 4 of 32 draws at ss_cold, at 0.51 to 0.92 Im, and in each of them the larger device carries 247 to 696 nA and dI lies 10 to 28 Im from zero, far from a flip. The row stands open in signoff/pending.

## Results

The figures below are from the sign-off run of a fresh clone of commit 723e27b on 2026-12-28, with the slice on its schematic, and the model where the row says so. Sample 88 of `slice_screen` stopped with a time step too small, so the figures of that bench cover the other 255 draws, and the rows that read it were not judged.

| Figure | Result |
|---|---|
| model_disagreement, 255 instances at tt | 0 |
| model_agreement | 1.000 |
| model_masked (the transistors' masked share) | 0.212 |
| instances whose model mask differs from the transistor mask | 3 of 255 (samples 87 and 179 masked by the model only, sample 37 by the transistors only) |
| drift_per_margin at ss_cold, 32 draws | median 0.21, largest 0.92 |
| drift_per_margin at ff_hot, 32 draws | median 0.15, largest 0.45 |
| sigma of Ioff at tt, 32 draws | 1.86 nA |
| mean Hamming distance of 128 model dies | 7.69 bits, sigma 2.03 over the 8,128 pairs |
| ones and masked shares of the model dies | 0.398 and 0.192 |
| `slice_screen` CPU time a sample | 4 to 26 s, 19.1 s on average |

`model_hd` takes the spread of a pair device from the kit's mismatch coefficients, through a threshold sweep of a mismatch-free device at typical, and gives sigma(dI) = 227 nA, 6 % under the 242 nA that `latch_offset` measured at tt in the same run. doc/hamming.png, written by benches/model_hd.py in the sign-off run, shows the histogram of the distances.

## Planted faults

Two faults draw the latch's input devices at minimum size. `latch_minimum_input` keeps one device a side in place of two fingers and moves the sigma of Ioff at typical from 1.86 to 8.25 nA, over the 6.7 nA of model_offset_sigma, so it is caught. `latch_minimum_fingers` keeps both fingers a side at minimum size and reads 5.35 nA, which the row does not catch. It stays in the configuration as a listed miss in signoff/pending. These figures are from the faults check of the sign-off run, which applies each patch to a copy of the project and runs model_params at tt over 32 samples on the schematic slice. The figure of `latch_minimum_fingers` depends on which 32 dies are drawn. Over 128 draws at tt, run with `signoff sim` on copies of the project, the fault read 6.82 nA with the present latch and 6.87 nA with the latch whose tail the slice clock opened, whereas CI's 32 draws read 5.35 and 6.48 nA.
