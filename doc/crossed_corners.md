# Crossed corners

The locked corners put slow devices with high temperature, low supply and high R and C (ss), and fast devices with low temperature, high supply and low R and C (ff). The specification's ranges also allow the crossings below, so each block's shortest bench was run at each of them outside CI, with `signoff sim signoff/lane.toml BENCH --corner C --at ...`. The locked corners stay as they are.

| case | corner | changed |
|---|---|---|
| slow and cold | ss | temp = 0 |
| fast and hot at low supply | ff | vdd = 0.665, temp = 100 |
| passives against slow devices | ss | rscale = cscale = 0.85 |
| passives against fast devices | ff | rscale = cscale = 1.15 |
| fast and cold at low supply | ff | vdd = 0.665, temp = 0 (rscale 0.85 or 1.15) |

The last case was added for lane_rx's operating point alone, because it was the one case in which that operating point was not found.

## Results

| block (bench) | slow and cold | fast, hot, low supply | ss, passives 0.85 | ff, passives 1.15 |
|---|---|---|---|---|
| ser_mux4 with driver and channel (`fwd_clock`) | met, 62.48 to 62.51 ps at the pads | met, 62.49 to 62.51 ps | met, 62.47 to 62.51 ps | met, 62.49 to 62.51 ps |
| sa_sampler (`sampler`) | trim range 37.0 and 37.1 mV, misses 40 | largest step 3.38 mV, misses 3 | largest step 3.16 mV, misses 3 | every row met |
| sst_driver and rx_term (`driver`), nominal codes | every row met, break-before-make 3.9 and 3.4 ps | every row met, 3.5 and 2.4 ps | 41.7 and 41.3 ohm, misses 45 | 63.4 and 62.9 ohm, misses 55 |
| sst_driver, calibrated codes (`zcal_loop`, then `driver`) | not run | not run | met, 51.1 and 51.0 ohm | met, 49.2 and 49.6 ohm |
| lane_rx parked (`rx_idle`) | converges, 323.1 uA | converges, 803.3 uA | converges, 468.5 uA | converges, 942.5 uA |

Decision times of the sampler stay under 40 ps in every case, and the driver's termination stays within 85 to 117 ohm. The sampler is the one block that still misses at a crossing.

## Calibrated driver

The driver misses 45 to 55 ohm only at its nominal codes, which are chosen for the named corners. With the passives at the opposite extreme of the devices, we ran the closed calibration loop on transistors (bench `zcal_loop`) and then the driver bench's decks at the codes that the loop sent. The driver runs used the bench's own decks with its code table set to those codes, through a configuration kept outside the repository.

| case | codes found (pull-up, pull-down) | fail bits | replica against Rref | driver pull-up | driver pull-down |
|---|---|---|---|---|---|
| ss, passives 0.85 | 59, 56 | 0 | +0.41 % | 51.10 ohm | 50.97 ohm |
| ff, passives 1.15 | 61, 61 | 0 | -0.17 % | 49.19 ohm | 49.63 ohm |

Both sit well inside 45 to 55 ohm. Note that at ss with the passives at 0.85 the pull-up reads 68.7 ohm with the pad forced to a quarter of the supply and the pull-down 73.2 ohm at three quarters, against 59.4 and 60.5 ohm at ss, because the smaller series resistor leaves more of the unit's resistance in the devices. These figures have no row.

The loop took 605 CPU s at ss with passives 0.85 and 630 s at ff with passives 1.15, and the driver decks 102 and 121 CPU s.

## lane_rx parked

With ck_en low, every divider, demux latch and sampler output latch of the receive die is reset (Cell ports, Receive reset), so lane_rx has one operating point. Before the reset, about 35 latches were cut off from every input, and once div2's output stage grew the bench found no operating point at tt, ss or ff. With the reset in place, the search from zero still failed while every node carried a 1 Tohm shunt, and it converged with 100 Gohm. With 10 Gohm, nodes between two off devices sat between the rails at ff.

The bench tries gmin stepping and then source stepping from zero, first at ngspice's default limits and then with longer limits and KLU, with no starting guess. The figures below come from `signoff sim` of bench `rx_idle`, one command per case, with clk_rx's strong sampler-clock stages (commit 4317440; tt, ss and ff from the clean-clone CI run of 4a4b832). Each case converged and left no logic net between 20 % and 80 % of the supply. At ss and 0 C only the second way converged, and every other case converged the first way. The larger self-biased stages of clk_rx, which sit at mid-supply while parked, roughly double the current against the first receive reset.

| case | vdd current | vddc current |
|---|---|---|
| tt | 613.2 uA | 8.80 uA |
| ss | 465.9 uA | 7.76 uA |
| ff | 945.3 uA | 10.83 uA |
| ss, 0 C | 323.1 uA | 7.24 uA |
| ff, 0.665 V, 100 C | 803.3 uA | 10.83 uA |
| ss, passives 0.85 | 468.5 uA | 10.31 uA |
| ff, passives 1.15 | 942.5 uA | 8.01 uA |
| ff, 0.665 V, 0 C | 576.1 uA | 9.80 uA |

Note that deser16 draws only about 0.1 uA of this at tt (the first receive reset, with deser16 left out of the deck).

## Sampler trim

The trim legs are input-gated devices beside the input pair, so a leg on the inp side carries a nearly fixed share of the inp device's current. In weak inversion the threshold at code c then moves by about nUt ln(1 + c x), where x is one unit leg's current over the pair device's. The largest step is the first, nUt ln(1 + x), and the range is nUt ln(1 + 31 x). Their ratio depends only on x. It is 18.5 for x = 1/18 (a 1-fin leg beside the 18-fin device) and falls to about 15.5 for x = 0.09. nUt follows absolute temperature, and in every sizing that we ran the range at ss and 0 C was 0.73 to 0.75 of the range at ff, 0.665 V and 100 C (273 K over 373 K is 0.73). Meeting 40 mV at the first and 3 mV at the second therefore needs a range-to-step ratio of about 18 at ff, 0.665 V and 100 C, so x can be no larger than about 1/18. Such a trim reaches about one nUt of range, and the committed trim, which is close to that point, gives 37.0 mV at ss and 0 C. A larger x gives the range and loses the ratio, and a smaller one does the reverse. These are estimates from the law, not bench figures. Smaller leg switches push the legs toward current sources and raise the ratio a little, but not far enough.

We made three sizings of the legs on copies of the sampler outside the repository and ran the sampler bench on them (`signoff sim`, with `--at` for the crossings). The fins are listed for bits 0 to 4, leg devices over leg switches. Each entry gives the figure that misses, or "met" when every sampler row is met.

| sizing | ss, 0 C | ff, 0.665 V, 100 C | ss, passives 0.85 | ff, passives 1.15 | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| committed: 1 2 4 8 16 over 5 4 7 11 19 | 37.0 mV range | 3.38 mV step | 3.16 mV step | met | met | met | met |
| A: 1 2 4 8 16 over 1 2 4 8 16 | 36.2 mV range | 3.07 mV step | 3.03 mV step | met | met | 3.03 mV step | met |
| B: 2 4 8 16 32 over 1 2 4 8 16 | 3.14 mV step | 4.10 mV step | 4.17 mV step | 3.62 mV step | 3.54 mV step | not run | not run |
| C: 2 4 8 16 32 over 1 2 3 7 14 | 3.15 mV step | 3.96 mV step | 3.98 mV step | 3.44 mV step | 3.68 mV step | not run | not run |

A keeps 41.6 to 42.3 mV of range where it meets the step, and B and C reach 50.9 and 51.7 mV at ss and 0 C but step by more than 3 mV everywhere. The sampler bench took 132 to 233 CPU s a run on these copies. The committed sizing's figures at tt, ss and ff are those of the CI run of 7a0a772.

Each attempt misses at two or more crossings, so none was kept, and the mismatch bench was not run on any of them. The legs of B and C cost decision time too (44.0 ps at ss and 0 C at code 0, against 39.8 ps for A). Two more sizings (3 6 12 24 48 over 1 2 4 8 16, and 2 3 8 16 32 over 1 2 4 7 14) were only screened on a short deck of 14 positive codes. The range at ss and 0 C over the largest step at ff, 0.665 V and 100 C came to 12.1 and 10.3 there, against 11.3 for the committed sizing on the same deck and 13.3 needed. The case stays listed as `sampler_crossed_corners`. A trim that meets it would need legs whose current does not follow the input, for example leg devices gated from a bias instead of inp and inn, which is a change of the topology and not of its sizes.

## Not run

Not run at the crossings: clk_rx's delay, deser16, ser16, the calibration replica and comparator (`zcal`), the model and the whole lane.
