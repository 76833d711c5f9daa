# Package channels

The lane crosses the organic package on one of two traces: a short one (12 mm) to the near chiplet and a long one (40 mm) to the far chiplet. Both are our own models, written by `channel/generate.py` as coupled RLGC ladders in plain SPICE elements, and no compliance with any standard is claimed. We avoid LTRA, TXL and CPL because LTRA stalls in long transients and TXL and CPL have no valid ac analysis.

Each subcircuit carries six lines side by side: aggressor pair 1 (`a1p`, `a1n`), the victim pair (`vp`, `vn`) and aggressor pair 2 (`a2p`, `a2n`). Ground is node 0. The pads (150 fF times `cscale` at each end) belong to the dies and are not in these subcircuits. The trace is off the die, so none of its R, L or C uses `rscale` or `cscale`.

## Ports

| subcircuit | ports |
|---|---|
| channel_short, channel_long | `vp_in vn_in vp_out vn_out a1p_in a1n_in a1p_out a1n_out a2p_in a2n_in a2p_out a2n_out` |

A lane places one copy per trace (data, and the forwarded clock), for example:

```
xch txp txn rxp rxn agg1p_tx agg1n_tx agg1p_rx agg1n_rx agg2p_tx agg2n_tx agg2p_rx agg2n_rx channel_long
```

The aggressor ends must be driven or terminated (50 ohm to ground per line is the quiet case). No element of the ladder goes to ground at DC, so the common mode of every line is set by the dies.

## Cross-section

Each line is a chain of series inductors with a capacitance to ground at every node. Every second segment also carries the conductor loss, a DC resistor and two parallel R-L cells in series whose resistance rises about as the square root of frequency. The node between two such segments carries the dielectric loss, two series R-C branches to ground whose conductance rises about in proportion to frequency. Lumping the loss on every second segment cuts the unknowns by about 40 %, and 2.7 mm of lumping is still far below a wavelength at 16 GHz. Neighbouring lines are coupled by a mutual capacitance and a K element on each segment, both within a pair and between the victim and its neighbouring aggressor lines (`a1n`-`vp`, `vn`-`a2p`). Lines two or more apart are not coupled.

| quantity, per mm | value |
|---|---|
| delay | 6.5 ps |
| L, C (victim line) | 0.363 nH, 0.116 pF |
| DC resistance | 0.06 ohm |
| resistance at 8 GHz | 1.84 ohm |
| loss tangent | 0.02 |
| coupling kL / kC within a pair | 0.12 / 0.10 |
| coupling kL / kC between neighbouring pairs | 0.04 / 0.035 |

The victim pair is 100 ohm differential and 56 ohm single-ended. The coupling between pairs is slightly inductive (kL above kC), as in a build-up layer that is not a pure stripline, so there is some far-end crosstalk.

| trace | length | segments | elements (R, L, C, K) | delay |
|---|---|---|---|---|
| short | 12 mm | 10 | 501 (150, 120, 181, 50) | 78 ps |
| long | 40 mm | 30 | 1481 (450, 360, 521, 150) | 260 ps |

The segment delay (8.7 ps on the long trace) puts the ladder's cut-off near 37 GHz, well above the band that the pulse response uses. To change the trace, edit the constants in the generator and run `make channels` (or `python3 channel/generate.py`). The generated files must never be edited by hand, and a test fails when they differ from the generator's output.

## Cost in a long transient

Two long channels (data and clock) with their aggressor ends grounded, simulated alone for 25 ns at a 0.5 ps step, come to 1985 equations and about 52,000 time points. On this machine that took 87 s with `.options klu` and 158 s with the default SPARSE solver, so lane decks should use KLU. Without a `.save` list ngspice keeps every internal node of the ladders, which took about 0.8 GB in that run.

## Port set-up for S21

The bench measures Sdd21 as a mixed-mode measurement with 50 ohm single-ended ports, which gives 100 ohm differential ports. Each input line is driven by a source behind 50 ohm (+0.5 V on `vp_in`, -0.5 V on `vn_in`), each output line is loaded by 50 ohm to ground, and every aggressor end is loaded by 50 ohm to ground. The incident differential wave is half the differential source voltage, so

    Sdd21 = 2 (v(vp_out) - v(vn_out)) / (vs_p - vs_n)

which is 1 for a matched thru. `measure/channel.py` holds this (`sdd21`) together with the loss at a frequency, the pulse response from S21 by inverse FFT and the pulse error.

## Bench

`benches/channel.sp` places each trace twice. In the first copy the victim is driven and the aggressors are quiet, in the second both aggressor pairs take the same step and the victim is quiet. One ac run (0 to 100 GHz in 0.1 GHz steps, so the inverse FFT sees a 10 ns window) gives Sdd21. One transient (2 ns, 0.5 ps step) gives the pulse response to a 62.5 ps pulse with 15 ps edges and the crosstalk. `benches/channel_post.py` reads the two wrdata files from `$SIGNOFF_DIR` and prints the figures. It exits non-zero when a file is missing, garbled or cut short.

The pulse error compares the transient with the inverse FFT of the same Sdd21 times the spectrum of the same trapezoidal pulse, and takes the largest difference as a share of the pulse peak. Only the time grids are aligned. The worse of the two traces is the figure.

Crosstalk is the peak differential voltage on the victim, at the near end (`next`) and at the far end (`fext`), as a share of the aggressor's incident differential step. Both aggressor pairs switch together in the polarity that adds on the victim, which is the worst case.

Cursors are samples of the long trace's pulse response every 62.5 ps around its peak, as shares of their sum (the DC gain). They are for the trace alone between 50 ohm ends, without pads, driver or sampler load.

## Results

Run: `signoff sim signoff/lane.toml channel --corner tt` (deck `benches/channel.sp`, generated `channel/channel_short.sp` and `channel/channel_long.sp`). The trace has no on-die parts, so the other corners give the same figures.

| figure | short | long | limit |
|---|---|---|---|
| Sdd21 loss at 8 GHz | 2.18 dB | 7.28 dB | 2.0 to 2.3, 7.0 to 7.5 dB |
| pulse error against the inverse FFT | 0.10 % | 0.10 % | at most 5 % (worst trace) |
| pulse peak for a 1 V differential source | 454 mV | 316 mV | |
| near-end crosstalk, both aggressors | 2.1 % | 2.1 % | |
| far-end crosstalk, both aggressors | 1.7 % | 2.1 % | |

| long trace cursor | share of DC | for a 1 V differential source |
|---|---|---|
| pre 1 | 2.4 % | 11.9 mV |
| main | 64.8 % | 316 mV |
| post 1 | 10.4 % | 50.9 mV |
| post 2 | 6.6 % | 32.0 mV |
| post 3 | 5.0 % | 24.5 mV |
| post 4 | 2.9 % | 14.1 mV |
| all others together | 35.2 % | 172 mV |

The plot `plots/channel_loss.png` is drawn from the same run:

    python3 benches/channel_post.py --dir build/signoff/lane.sim.channel/spec/channel/tt --plot plots/channel_loss.png
