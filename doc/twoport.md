# Two-port algebra

## Design

`grelna/twoport.py` holds chapter 2 of the reference thesis, CMOS Low Noise Amplifier Design for Wireless Sensor Networks. Every bench and the optimiser read their S, Z and Y figures through it. The functions take S matrices of the shape frequency by 2 by 2, or one 2 by 2 matrix, and a real reference impedance that is the same at both ports.

| Function | Figure | Reference thesis |
|---|---|---|
| `s_to_z`, `z_to_s` | Z from S and back, Z = Z0 (1 + S)(1 - S)^-1 | 2.3.1, (2.12) |
| `s_to_y`, `y_to_s` | Y from S and back, Y = (1 - S)(1 + S)^-1 / Z0 | 2.3.1, from (2.12) |
| `renormalise` | S at another real reference | 2.3.1, through (2.12) |
| `gamma` | reflection coefficient of an impedance | 2.4.2, (2.15) |
| `gamma_in`, `gamma_out` | reflection at the input with a load, at the output with a source | 2.4.2, (2.23), (2.24) |
| `transducer_gain`, `operating_gain`, `available_gain` | GT, GP and GA | 2.4.2, (2.19), (2.21), (2.22) |
| `rollet_k`, `delta` | Rollet's K and the S determinant | 2.7, (2.64), (2.65) |
| `mu` | the one-parameter stability factor | below |
| `compression_amplitude`, `iip3_amplitude` | input 1 dB compression point and IIP3 from a1 and a3 | 2.6.3, 2.6.4, (2.56), (2.57) |
| `amplitude_to_dbm`, `dbm_to_amplitude` | a peak amplitude as power into a stated resistance | |
| `cascade_iip3_dbm`, `second_stage_iip3_dbm` | IIP3 of two stages, and the least second-stage IIP3 for a target | below |
| `read_touchstone`, `write_touchstone` | Touchstone files through scikit-rf | |

## Normal operation

A conversion refuses a reference impedance that is not real and positive. Where a conversion is singular, as S to Z is for an open port, the error names each frequency where it fails, or the point's index when no frequencies are given. A matrix counts as singular when its condition number exceeds 1e12.

The factor mu is the one of Edwards and Sinsky, A New Criterion for Linear 2-Port Stability Using Geometrically Derived Parameters (IEEE Transactions on Microwave Theory and Techniques, 1992). It is `mu = (1 - |S11|^2) / (|S22 - Δ conj(S11)| + |S12 S21|)`, the distance from the centre of the Smith chart to the nearest unstable load. mu above 1 means unconditional stability, the same verdict as K above 1 with |Δ| below 1, from one number.

The amplitudes of the distortion functions are peak amplitudes of the input cosine of (2.41). Their power into a resistance R is `A^2 / 2R`. The compression point uses `1 - 10^(-1/20) = 0.1087` in place of the 0.11 to which (2.56) rounds it, so that the gain at that amplitude is 1 dB below a1 exactly. A series whose a3 has the same sign as a1 expands and has no compression point, and the function refuses it. IIP3 exists for either sign.

The cascade of two stages takes the third-order products of both in phase, which is the worst case and the exact result for two memoryless polynomials whose a3/a1 have the same sign. With IIP3 as power and G1 the power gain of the first stage, `1/IIP3 = 1/IIP3_1 + G1/IIP3_2`. The budget of the second stage inverts this for a target, and refuses a target that the first stage alone does not exceed.

## Touchstone files

Files are read and written through scikit-rf. Before scikit-rf reads a file, grelna checks each line. It takes Touchstone 1 two-port files of S parameters in any unit and format with one real reference, nine values on each network line with strictly rising frequencies, and five on each line of a following noise block. Each fault below stops the read with a message that names the file, and the line where there is one.

| Input | Message |
|---|---|
| no such file | does not exist |
| a word that is not a number | the line and the word |
| a network line without nine values | the line and its count |
| a frequency that does not rise | the line and the frequency |
| an unknown option or Y, Z, G or H parameters | the line and the option |
| a Touchstone 2 keyword | the line |
| an extension other than .s2p, such as .s1p | the port count |
| no data | holds no frequency point |
| references that differ or are not real | the references |

A file is written beside its name and then renamed, so that a failed write leaves an earlier file whole.

## Command

`grelna twoport FILE --band LOW HIGH` reads the file, converts it to 50 ohm (or to `--z0`), and prints one `name = value at F Hz` a line.

| Name | Worst value | Over |
|---|---|---|
| `s11_max_db` | greatest 20 log10 \|S11\| | the band |
| `s21_min_db` | least 20 log10 \|S21\| | the band |
| `s22_max_db` | greatest 20 log10 \|S22\| | the band |
| `k_min` | least K | the whole file |
| `mu_min` | least mu | the whole file |
| `delta_max` | greatest \|Δ\| | the whole file |

The band includes its edges with a relative slack of 1e-9, so that 2.4 GHz read from a file in GHz counts as 2.4e9 Hz. A point 1 MHz outside the band does not count. A file that does not reach both edges, or that has no point inside the band, is refused, and the command then prints nothing on its output and ends with status 1. Where two points share the worst value, the lower frequency is printed. K of a file that is unilateral at every point has no bound, and the command prints `k_min = unbounded, since S12 is 0 at every point`.

The command refuses a file or a reference that the figures can't carry, with one line naming the file, and prints no figure. A non-zero |S| must lie within 5.95e-52 to 1.68e+51 at the file's reference and at the reference of `--z0`, since K divides fourth powers of S by a product of two. `--z0` may differ from the file's reference by a factor of at most 8192, the fourth root of the float's relative precision, since a change of reference by a ratio r costs K and mu about r² of their precision. K is undefined at a point where S12 and S21 are both 0, and a figure that is not finite at its worst point is undefined too. Each undefined figure is refused with its name and frequency.

## Cross-checks

The tests in `tests/test_twoport.py` compare each figure with a second calculation on networks written by `tests/twoport_cases.py` to `tests/cases/twoport/`, at 50 and 75 ohm.

| Figure | Compared with | Agreement |
|---|---|---|
| Z, Y and S back from them | scikit-rf's `s2z`, `s2y`, `z2s`, `y2s` | 1e-9 |
| S at another reference | scikit-rf's `renormalize_s` | 1e-12 |
| reflection of an impedance | scikit-rf's `zl_2_Gamma0` | 1e-12 |
| Γin and Γout | scikit-rf's cascade of the network with a one-port load or source | 1e-12 |
| GT, GP and GA | \|S21\|^2 of the network that scikit-rf renormalises to the source and load as power waves, with the conjugate of Zin or Zout for GP and GA | 1e-9 relative |
| K | scikit-rf's `stability` | 1e-9 relative |
| Δ | the determinant from NumPy | 1e-12 |
| mu | the distance from the centre to scikit-rf's load stability circle | 1e-9 relative |
| IIP3 | the two-tone spectrum of the polynomial at IIP3/30, extrapolated at 3:1 | 1 % |
| compression point | the single-tone spectrum of the polynomial, solved for 1 dB of compression | 1e-6 relative |
| cascade IIP3 | the two-tone spectrum of two composed polynomials | 0.05 dB |

The networks are a lossy reciprocal T, a lossy gyrator that is not reciprocal, a unilateral amplifier, and an amplifier whose K is 0.99 at 2.44 GHz and 1.01 to 1.08 at its other points.
