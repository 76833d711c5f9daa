# Cell ports

Every subcircuit ends its port list with `vdd vss`, except the lane, which ends with the supplies of both dies and `vss`. Buses are spelled out bit by bit with the index appended (`txd0` to `txd15`, `zpu0` to `zpu6`). Leaf cells are xschem schematics in `xschem/`, netlisted by `xschem/netlist.sh CELL` to `build/netlist/CELL.spice`, where the `.sym` file sets the port order. A leaf holds devices only (nfet, pfet, resistors, capacitors) and never another leaf. Parents are hand-written SPICE in `spice/` and include nothing. Decks include the leaf netlists and then the parents that they need.

Every device is an ASAP7 LVT FinFET named `N...` with `l=20n` and an integer `nfin`. Every internal net of a leaf carries `{0.15f*cscale*wire_scale}` to `vss`. A net between cells in a parent carries `{0.2f*LENGTH*cscale*wire_scale}` with its length in micrometres stated beside it. Every resistor is scaled by `rscale`, and every explicit capacitor (pads, decoupling) by `cscale`. The header that signoff writes defines `vdd`, `rscale`, `cscale`, `wire_scale` and `rref_scale` as parameters.

## Leaf cells

| cell | ports | parameters |
|---|---|---|
| div2 | `ck ckb rst_n i ib q qb vdd vss` | |
| ser_mux2 | `d0 d1 ck ckb y vdd vss` | |
| ser_mux4 | `d0 d1 d2 d3 ck0 ck1 ck2 ck3 y yb vdd vss` | |
| sst_slice | `d pu_en pd_enb out vdd vss` | `n` units in parallel |
| rx_term | `inp inn en ct vdd vss` | |
| clk_rx | `inp inn ck_en ck ckb ckd ckdb vdd vss` | |
| sa_sampler | `inp inn clk t0 t1 t2 t3 t4 t5 rst q qb vdd vss` | `dvt_n1` to `dvt_n77`, each device's threshold offset in volts, default 0 |
| des_demux2 | `d ck ckb rst rst_n q0 q1 vdd vss` | |
| zcal_comp | `inp inn swap clk out vdd vss` | |

- div2 divides the complementary clock `ck`, `ckb` by two. `i`, `ib` are the slave outputs and `q`, `qb` the master outputs, a quarter of the output period away from them. `rst_n` low sets the slave (`i` low, `ib` high) and is tied high on the transmit die.
- ser_mux2 takes `d0` and `d1` once per period of `ck` and sends them one after the other on `y` at twice the rate.
- ser_mux4 retimes `dk` on a phase of its own and passes it to `y` while `ck(k)` and `ck(k+1)` are both high. `y` and `yb` are the pre-driver outputs that drive the SST driver's column buffers.
- sst_slice drives `out` through its series resistor from `d`. A NAND2 gates the pull-up with `pu_en` and a NOR2 gates the pull-down with `pd_enb`, so the unit is high impedance with `pu_en` low and `pd_enb` high. Both enables are static. `n` scales every device and divides the resistor.
- rx_term connects `inp` and `inn` to the centre tap `ct` through 50 ohm legs when `en` is high. `ct` is decoupled on-die and held near vdd/2 by a weak divider.
- clk_rx receives the forwarded clock from the pads. `ck` clocks sampler 0, `ckb` clocks sampler 1 and `ckd`, `ckdb` feed the deserialiser's divider. While `ck_en` is low, `ck`, `ckb` and `ckd` are held low and `ckdb` high, so the samplers sit in reset, and the same level resets every state element behind them (see the receive reset below).
- sa_sampler decides the sign of `v(inp) - v(inn)` on the rising edge of `clk` and holds it on `q`, `qb` through its SR latch. `rst` high clears `q` while `clk` is low. `t5` is the trim sign and `t4` to `t0` its magnitude, `t4` the most significant bit. A positive code (`t5` low) adds a positive input-referred voltage, so a sampler that decides 1 at zero input needs a negative code. Each device `Nk` takes its `delvtrand` from `dvt_nk`. A bench that wants a sampler with mismatch gets the parameter text from `measure.mismatch.instance_parameters(seed, netlist)`, where `netlist` is the file that holds sa_sampler (for example `$SIGNOFF_NETLIST`), and appends it to the instance line:

  ```
  from measure import mismatch
  params = mismatch.instance_parameters(2, os.environ["SIGNOFF_NETLIST"])
  deck.append(f"Xs0 inp inn ck t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 0 q0 qb0 vdd vss sa_sampler {params}")
  ```

  Every device gets a threshold offset of `mismatch.SIGMA_ONE_FIN` (30 mV) divided by the square root of its fin count, drawn from `numpy.random.default_rng(seed)` in the order N1, N2, and so on. The model and lane benches use seeds 1 (sampler 0) and 2 (sampler 1). The mismatch bench uses seeds 101 to 148.
- des_demux2 splits the stream `d` into two streams at half its rate. `rst` high and `rst_n` low put every latch in the state that `d` low leaves, with `q0` and `q1` low, whichever level `ck` is held at.
- zcal_comp is a StrongARM comparator with a set/clear latch. It decides on the rising edge of `clk` and holds `out` through the low phase. `swap` exchanges the inputs in front of the StrongARM and the latch outputs behind it, so `out` is high when `inp` is above `inn` in both states, while the comparator's own offset changes sign.

## Parents

| cell | ports |
|---|---|
| ser16 | `txd0..txd15 ck0 ck1 ck2 ck3 clk_word y yb ym ymb vdd vss` |
| sst_driver | `d db dm dmb pu_en0..pu_en6 pd_en0..pd_en6 dm_en deemph0..deemph3 txp txn vdd vss` |
| deser16 | `s0 s0b s1 s1b ckd ckdb rst rst_n rxd0..rxd15 rclk_word vdd vss` |
| lane_tx | `txd0..txd15 ck0 ck1 ck2 ck3 clk_word zpu_en0..zpu_en6 zpd_en0..zpd_en6 dm_en czpu_en0..czpu_en6 czpd_en0..czpd_en6 cdm_en deemph0..deemph3 txp txn tckp tckn vdd vddc vss` |
| lane_rx | `rxp rxn rckp rckn term_en ck_en trim0_0..trim0_5 trim1_0..trim1_5 rxd0..rxd15 rclk_word vdd vddc vss` |
| zcal_replica | `pu_en0..pu_en6 pu_half pd_en0..pd_en6 pd_half zcal_sel zcal_swap zcal_clk zcal_out zcal_pad vdd vss` |

- ser16 sends `txd0` first. `y`, `yb` carry the stream and `ym`, `ymb` the same stream one UI later and not inverted, so lane_tx crosses them (`ym` to the driver's `dmb`, `ymb` to `dm`) to put the inverted previous bit on the de-emphasis units. ser16 captures a word 749 ps after `clk_word` rises at tt, and the lane bench launches each word 60 ps after that edge.
- sst_driver holds 127 coded units in groups of 1 to 64 for each pad. `pu_en(k)` and `pd_en(k)` enable the pull-up and the pull-down of group k (2^k units). Beside them, 15 de-emphasis units in groups of 1, 2, 4 and 8 are enabled by `dm_en`, and `deemph(k)` moves the group of 2^k de-emphasis units from `d`, `db` to `dm`, `dmb`. Every enable is active high and static, and the inversions that the NOR2 enables need are made once per group in the driver. Each of `d`, `db`, `dm` and `dmb` drives its column through a two-inverter buffer inside the driver. `d` and `db` present about 3 fF each to the pre-driver and `dm` and `dmb` about 0.4 fF, before the wire between the cells.
- deser16 takes sampler 0's decisions (even bits) on `s0`, `s0b` and sampler 1's (odd bits) on `s1`, `s1b`, divides `ckd` by eight to `rclk_word` and launches `rxd` on the falling edge of `rclk_word`. `rxd(k)` carries serial bit k of the word, the oldest in `rxd0`, up to the rotation that the bit slip removes. `s0b` and `s1b` are not used inside.
- zcal_replica is the analog half of the bundle's impedance calibration. Pull-up bank A drives `zcal_pad`, where the 200 ohm reference (1 %, times `rref_scale`) goes to `vss` off-chip. Pull-up bank B holds the same code on an inner node against the pull-down bank. Each bank is a quarter of one driver column (3.75 always-on units, then 0.25 to 16 units for code bits 0 to 6), and `pu_half`, `pd_half` add an eighth of a unit, half a driver unit. `zcal_sel` low compares `zcal_pad` with a decoupled half-supply divider, high compares the inner node. All enables are active high and static during a decision. `zcal_out` is high when the compared node is above the reference in both swap states, so it reads high for a pull-up that is too strong and for a pull-down that is too weak. The comparator's input behind `zcal_sel` and the reference each carry 200 fF.
- lane_tx takes the data driver's enables on `zpu_en`, `zpd_en` and `dm_en` and the clock lane's replica driver's on `czpu_en`, `czpd_en` and `cdm_en`. The replica's `deemph` inputs are tied low.
- lane_rx feeds `ck_en` itself to deser16's `rst_n` and inverts it once to `rst` for deser16 and both samplers.
- lane_tx and lane_rx carry the 150 fF pads (times `cscale`) at their pad nodes. `vddc` supplies the clock lane's replica ser_mux4, its replica sst_driver and its termination, and `vdd` everything else.

## Receive reset

While `ck_en` is low the receive die has one state, so its operating point is unique and every start of the clock begins from the same divider state. The reset devices are off in normal operation, and each is sized to overcome the keeper that holds its node.

| state element | state while `ck_en` is low | reset device |
|---|---|---|
| div2 slave, each of the three in deser16 | `sx` high, so `i` and `q` low and the next divider's clock low; `rclk_word` high | 1-fin pmos from `sync1` |
| deser16's synchroniser, both stages | `sync1` and `sync2` low, so the dividers' clock gate is shut (`div_ck` low, `div_ckb` high) | a NOR on `rst` behind each latch |
| des_demux2 latches, all five in each of the 14 cells | `x1`, `x3`, `x4` low, `x2`, `x5` high; `q0`, `q1` and so every `rxd` low | 2-, 1- and 2-fin nmos from `rst`, 2- and 1-fin pmos from `rst_n` |
| sa_sampler output latch, both samplers | `q` low, `qb` high | 2-fin nmos from `rst`, matched by an off dummy on `qb` |

Block benches hold the reset off (`rst` low, `rst_n` high), except the deser16 bench, which releases it at 0.2 ns. The transmit die ties it off.

The lane joins both dies with the pads exposed, so that a bench places a channel between them. Each die keeps its own supplies (`vdd_tx` and `vddc_tx` go to lane_tx's `vdd` and `vddc`, `vdd_rx` and `vddc_rx` to lane_rx's), because the two dies are powered separately. The lane bench ties them to four sources of one voltage, so that the energy of each die and of the clock lane can be read from its own source.

```
lane txd0..txd15 ck0 ck1 ck2 ck3 clk_word zpu_en0..zpu_en6 zpd_en0..zpd_en6 dm_en
+    czpu_en0..czpu_en6 czpd_en0..czpd_en6 cdm_en deemph0..deemph3 ck_en
+    txp txn tckp tckn rxp rxn rckp rckn term_en trim0_0..trim0_5 trim1_0..trim1_5 rxd0..rxd15 rclk_word vdd_tx vddc_tx vdd_rx vddc_rx vss
```

## Start of the word clock

clk_rx gates `ck`, `ckb` and `ckd` with `ck_en` directly, so the first pulse of each after `ck_en` rises can be cut to any width. The samplers may see such a pulse, but the dividers never do. deser16 counts a gated copy of `ckd` (`div_ck`, `div_ckb`), and a two-stage synchroniser on `ckd` opens the gate. Each stage takes a 1 on a falling edge of `ckd`, so the gate opens while `ckd` is low, and the first pulse through it is a whole one, two or three `ckd` periods after `ck_en` rises. The dividers' own reset (`sync1`) lets go one period before the gate opens, so it never fights that first edge.

| figure, over 25 releases 5 ps apart | tt | ss | ff |
|---|---|---|---|
| every `rclk_word` period, the first included | 999.92 to 1000.01 ps | 999.70 to 1000.00 ps | 999.91 to 1000.00 ps |
| `ck_en` rising to the first fall of `rclk_word` | 782 to 902 ps | 846 to 966 ps | 753 to 873 ps |
| runts on `ck`, `ckb` and `ckd` | 11, 10, 9 | 9, 9, 8 | 11, 9, 9 |
| runts on the dividers' clock | 0 | 0 | 0 |

The figures come from bench `release_sweep` (`signoff sim signoff/lane.toml release_sweep --corner CORNER`, commit 9b11fb8). `rclk_word` always falls first and its phase against `ck_en` moves in whole `ckd` periods. A runt here is a pulse that peaks below 0.9 of the supply or is narrower at half the supply than 0.8 of the steady pulse.

Dropping `ck_en` clears the synchroniser through `rst`, and the reset then ripples through the three dividers, each waiting for its clock to fall. The sweep holds `ck_en` low for 0.4 ns between releases, and at every corner `rclk_word` was back high by the next release, so `ck_en` must stay low at least that long before it rises again.

## Driver and calibration figures

The driver bench and the calibration bench print the figures below at each corner, and the model takes its driver and calibration parameters from them. The driver's nominal codes are in `NOMINAL_CODES` of the driver bench, and the lane uses them until calibration runs.

| figure | meaning |
|---|---|
| `driver.code_pu`, `driver.code_pd` | nominal codes of the corner |
| `driver.zpu_ohm`, `driver.zpd_ohm` | small-signal output impedance at the nominal codes, at the terminated high and low levels |
| `driver.fit_code_pu`, `driver.fit_code_pd` | code nearest 50 ohm from a conductance line through the nominal code and the code 8 above |
| `driver.zpu_q1_ohm` .. `driver.zpd_q3_ohm` | impedance with the pad forced to a quarter and three quarters of the supply |
| `driver.deemph_mv` | differential swing removed by each de-emphasis unit |
| `driver.cin_d_ff`, `driver.cin_dm_ff` | input capacitance of `d` and `dm`, column buffers included |
| `driver.drv_mw` | supply power of the data driver toggling 1010 into the termination |
| `zcal.pu_unit_us`, `zcal.pu_fixed_us` | slope and intercept of the pull-up replica's conductance against code (a straight-line fit over every code) |
| `zcal.pu_half_us` | conductance of the pull-up half-weight unit |
| `zcal.pu_ohm_codeN` | pull-up replica resistance at codes 0, 16 .. 112 and 127 |
| `zcal.pu_code_x2`, `zcal.pu_code` | the half-unit code that matches the reference resistor (twice the code), and the code that rounding sends to the drivers |
| `zcal.rref_ohm` | the reference resistor of the corner, 200 ohm times `rref_scale` |
| `zcal.pd_*` | the same for the pull-down replica against the pull-up copy at its nominal code with its half unit on |
| `zcal.offset_S_swapK_mv` | comparator threshold at its pins for comparator S (n without offsets, sN with the offsets of seed N) in swap state K |
| `zcal.offset_S_chopped_mv` | mean of the two swap states |
| `zcal.hysteresis_S_swapK_mv` | threshold of a rising sweep less that of a falling one |
| `zcal_loop.zpu_code`, `zcal_loop.zpd_code` | codes that zcal_engine sends after its search against the transistor replica |
| `zcal_loop.fail_pu`, `zcal_loop.fail_pd`, `zcal_loop.fail_bits` | the engine's fail bits and their sum |
| `zcal_loop.pu_ohm`, `zcal_loop.pd_ohm` | replica resistances at the sent codes, from one operating point |
| `zcal_loop.pu_error_pct`, `zcal_loop.pd_error_pct` | the same against 200 ohm |
| `zcal_loop.pu_match_error_pct` | the pull-up against the reference resistor as built |
| `zcal_loop.pd_vs_pu_pct` | the pull-down against the pull-up |
