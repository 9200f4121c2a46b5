# Host channel

The host channel is a differential stripline on the host board behind an edge connector. It is modelled as two identical odd-mode halves of 50 ohm each, one from `inp` to `outp` and one from `inn` to `outn`, so that the differential reference is 100 ohm. The connector comes first in each half, then the line.

| port | direction | meaning |
| --- | --- | --- |
| `inp`, `inn` | in | far end, toward the bench transmitter |
| `outp`, `outn` | out | near end, toward the receiver pads |

## Physics

- The stripline is 28.42 cm long on a laminate with a real permittivity of 3.8 and a loss tangent of 0.016, both at 1 GHz. The permittivity follows the wideband Djordjevic-Sarkar model between 1 kHz and 1 THz, so the dielectric loss is causal.
- Conductor loss is R(f) = Rdc + Rs·sqrt(f) per half, with Rdc = 12 ohm/m and Rs = 4.2 mohm/m/sqrt(Hz) (roughness included). The skin term carries an equal internal reactance, so it is causal too.
- The edge connector is a lumped pi of 0.18 pF, 0.55 nH and 0.18 pF per half.
- The length is solved so that the differential insertion loss of line and connector is exactly 16 dB at 8 GHz. At that frequency the conductor gives about 9.6 dB and the dielectric about 6.4 dB.

## Netlist

`channel.spice` holds `.subckt channel inp inn outp outn` and uses only R, L, C and T elements, so it runs in plain ngspice without the PDK. Each half is the connector, a ladder of 16 symmetric sections and a lossless T line (Z0 = 50 ohm, rel=10) that carries the bulk delay.

- Every series element is a resistor in series with 4 parallel R-L skin branches.
- Every shunt element is 4 series R-C dielectric branches to ground.
- The fit left no constant L, C or G worth keeping, so none is written.

We take the delay out before fitting because a lumped ladder that carries the full 1.8 ns would need hundreds of sections to stay accurate at 8 GHz. The T line takes the phase delay of the line at 20 GHz less 30 ps, and the ladder keeps the rest. The removed part takes the line's own characteristic impedance with it, so the ladder keeps the full attenuation and stays matched to the T line.

The ladder is fitted with scikit-rf. The remaining series impedance per meter, less Rdc, and the remaining shunt admittance per meter are each fitted by scikit-rf's vector fitting with 4 real poles, a constant and a proportional term, on 241 log-spaced points between 1 MHz and 30 GHz. Each pole and its residue give one first-order term, which is a parallel R-L branch in the series element and a series R-C branch in the shunt element. The proportional terms give a constant L and C. What the series fit leaves at DC is added to Rdc, and what the shunt fit leaves at DC is dropped because the laminate has no DC conduction. Both fits reach an RMS error below 1 % of the response, and a start fit must stay below 2 %.

Every element must be positive to be drawn. When vector fitting returns a negative proportional term or a negative branch, the same number of poles is fitted again by bounded least squares, starting from the vector fit's poles and branches, with every pole, branch and proportional term held positive. The fit is repeated with one pole fewer only if a pole is complex or unstable, or if the bounded fit misses 2 %. The present line needs neither.

A line with more of its loss in the dielectric needs the bounded fit. We keep such a split in the tests: a loss tangent of 0.022, Rs = 3.0 mohm/m/sqrt(Hz) and a connector of 0.12 pF and 0.4 nH, solved to 28.71 cm, so that about 9.1 dB of the 16 dB comes from the dielectric. Vector fitting gives it a small negative proportional term at 4 and 3 poles, and its 2-pole fit has an RMS error of 4.3 %. The bounded fit keeps 4 poles at 1.2 % (series) and 1.3 % (shunt), and the refined ladder matches the target's pulse within the pulse test's tolerance.

Then every element value is refined by least squares on the complex S21 of connector, ladder and T line, with the delay removed, between 1 MHz and 30 GHz. The values are fitted on a log scale with bounds, so they stay positive. The vector fit alone gives 16.05 dB at 8 GHz but a tail decay of 0.846 per UI, because it weights every frequency by its absolute error, which favours the top of the band over the low frequencies that set the tail. The refinement mostly moves the slow dielectric branches and brings the tail to the target. The line, connector, T line and ladder are scikit-rf networks, and S21 comes from their cascade in that package.

## Figures

The pulse is 62.5 ps wide at half height with 25 ps edges, from a 1 V open-circuit differential source of 50 ohm per side into 50 ohm per side. Figures come from the FFT of the fitted model's S21, and ngspice agrees with them to within 0.1 mV.

| figure | value |
| --- | --- |
| insertion loss at 8 GHz, target | 16.00 dB |
| insertion loss at 8 GHz, fitted model | 15.99 dB |
| T line delay | 1802.6 ps |
| pulse peak | 173.5 mV, 1912 ps after the pulse starts |
| h1/h0 | 0.492 |
| h5/h0, h10/h0, h20/h0 | 0.070, 0.025, 0.0084 |
| tail decay per UI (log fit over 3 to 20 UI) | 0.857 |
| 20 ns transient in ngspice, 1 ps steps | about 2.3 s |

![Insertion loss](../doc/channel_loss.png)

## Judging a netlist

The refined values are the result of an optimisation, so their last digits follow the numerical libraries and the CPU. On another x86 host one value came out as 2.29173 against 2.29148 here. A netlist is therefore judged by its response, never by its digits. `judge_netlist` in `fit_channel.py` runs the netlist in ngspice with the pulse of the figures above and an AC sweep from 1 MHz to 16 GHz (40 points a decade), and compares both with the target physics at the solved length. A netlist that misses any limit below raises an error that lists every miss.

| figure | limit | reason |
| --- | --- | --- |
| insertion loss at 8 GHz | 16 dB within 0.1 dB | The specified loss. 0.1 dB is 1.2 % of the amplitude at 8 GHz, in line with the cursor limit. |
| S21 against the target, worst point of the sweep | 1.16 % of the target's magnitude | The same 0.1 dB (or 0.66 degrees) at every frequency up to the first null of the pulse spectrum, so the loss is right across the band and not only at 8 GHz. |
| time of the pulse peak against the target's | 0.02 UI (1.25 ps) | The rms sampling jitter that the model already assumes. |
| sum of the cursor errors, -2 to 40 UI, at the target's sampling instants | 1 % of h0 | At fixed codes the eye at the channel output cannot move by more than this sum. It is small against the 20 % row on the model against the transistors, and against the 3 to 4 % between the fixed and the tuned tail code at slow and fast in the results. |
| tail time constant, from the decay over 3 to 20 UI | within 2 % | A quarter of the 8 % stretch window to which the tail filter is tuned. |

The committed netlist gives 15.994 dB at 8 GHz, a worst S21 error of 0.27 % (at 16 GHz), a peak 0.02 ps late, a cursor error sum of 0.46 % of h0 and a tail time constant of 402.4 ps against 405.6 ps (-0.8 %). These figures come from `judge_netlist` on `channel.spice` as committed, run on 2026-12-21.

`tests/test_channel.py` holds the committed netlist to the judge. It also regenerates the ladder and passes it through the same judge, once as fitted and twice with every fitted value moved at random by up to 0.1 %, ten times the difference seen between the two hosts. The judge must fail on a line 2 % short, on each of the four dielectric branches left out, on each resistor of the section doubled, on a T line 2 ps long, on swapped outputs, and on a missing, empty, truncated or garbled netlist. The other tests check the generator itself: the starting branches come from a real-pole vector fit with 4 positive branches and 2 % RMS error for the present line and for the dielectric-heavy split, the model loses 16 dB within 0.5 dB at 8 GHz, ngspice runs a netlist written from the regenerated ladder within 0.1 mV of the FFT of that ladder's S21, the dielectric-heavy split's model pulse matches its target's (peak within 10 %, peak time within 10 ps, cursors at 5, 10 and 20 UI within 0.5 % of the peak plus 10 % of their value), and that pulse comparison catches a scale of 2 or 0.5 and a 15 ps shift.

## Regenerating

```
.venv/bin/python channel/fit_channel.py --plot
```

The script takes no network access and, on one machine, writes the same `channel.spice` on every run. It also writes `doc/channel_loss.png` with `--plot` and prints the figures above. A netlist regenerated on another host will differ in its last digits and must pass the judge, not match the committed file.
