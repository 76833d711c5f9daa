# Crossed corners

The locked corners put slow devices with high temperature, low supply and high R and C (ss), and fast devices with low temperature, high supply and low R and C (ff). The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them outside CI, with `signoff sim signoff/lane.toml BENCH --corner C --at ...`. The locked corners stay as they are.

| case | corner | changed |
|---|---|---|
| slow and cold | ss | temp = 0 |
| fast and hot at low supply | ff | vdd = 0.665, temp = 100 |
| passives against slow devices | ss | rscale = cscale = 0.85 |
| passives against fast devices | ff | rscale = cscale = 1.15 |

## Results

| block (bench) | slow and cold | fast, hot, low supply | ss, passives 0.85 | ff, passives 1.15 |
|---|---|---|---|---|
| ser_mux4 with driver and channel (`fwd_clock`) | met, 62.48 to 62.51 ps at the pads | met, 62.49 to 62.51 ps | met, 62.47 to 62.51 ps | met, 62.49 to 62.51 ps |
| sa_sampler (`sampler`) | trim range 37.0 and 37.1 mV, misses 40 | largest step 3.38 mV, misses 3 | largest step 3.16 mV, misses 3 | every row met |
| sst_driver and rx_term (`driver`) | every row met, break-before-make 3.9 and 3.4 ps | every row met, 3.5 and 2.4 ps | 41.7 and 41.3 ohm at the ss nominal codes, misses 45 | 63.4 and 62.9 ohm at the ff nominal codes, misses 55 |
| lane_rx parked (`rx_idle`) | converges, 97 uA | converges, 236 uA | converges, 141 uA | converges, 271 uA |

Decision times of the sampler stay under 40 ps in every case, and the driver's termination stays within 85 to 117 ohm.

## What failed and what follows

The sampler's trim legs and input pair run near threshold, so the trim's strength follows temperature and process by about 30 %, and the compression of the current-leg trim leaves no room for that spread. No single scale of the legs meets 40 mV of range and a 3 mV step at once over these cases. A more linear trim is needed, and the case is listed in `signoff/pending` as `sampler_crossed_corners`.

The driver misses only at its nominal codes, which are chosen for the named corners. Calibration reaches 50 ohm at codes 61 and 57 (ss, passives 0.85) and 60 and 60 (ff, passives 1.15), inside the 7-bit range, but the calibrated impedance was not run at these crossings. It is listed as `driver_crossed_corners`.

lane_rx's operating point with `ck_en` low converges in all four cases, but a further trial with an own row at ff, 0.665 V and 0 C (rscale 0.85 or 1.15) did not converge, so that case is listed as `rx_idle_crossed`.

Not run at the crossings: clk_rx's delay, deser16, ser16, the calibration replica and comparator (`zcal`), the model and the whole lane.
