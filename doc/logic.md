# Lane logic

The logic is synthesisable SystemVerilog in `rtl/`. `lane_ctrl` (one per lane) brings its lane up, holds the registers and runs PRBS. `zcal_engine` (one per bundle) calibrates the driver impedance against the shared Rref and broadcasts its codes to every lane, so only one replica ever sits on zcal_pad (R7). `ocal_search` is the offset search for one sampler trim, kept as its own module so that the mismatch bench can drive it against measured sampler curves. `bit_sync` is the two-flop synchroniser used at every crossing, and `word_adder` forms the saturating error sums over two clock cycles (see below).

## Clocks and resets

`lane_ctrl` has two halves, and each runs on one clock, the 1 GHz word clock of its own die (clk_word for the TX half, rclk_word for the RX half). The 32:16 and 16:32 stages work at the full rate. The 32-bit word logic updates at every second edge (a word edge) through an enable from its own divide-by-2 (`tx_phase`, `rx_phase`), which leaves the module as `tx_word_en` or `rx_word_en`. An enable is high during the clock cycle whose closing rising edge is a word edge. No register is clocked by a divider or by any gate, so the flow needs no generated clock (R49). The two dies are mesochronous, so every signal between the halves is a level through `bit_sync`, a quasi-static value read only after a synchronised flag says it is stable, or the four-phase handshake that moves the error count. Every synchroniser runs at 1 GHz, which leaves its first flop half the settling time it had at 500 MHz. That is enough on this kit, so none is kept at the word rate.

Every register-to-register path must fit one 1 GHz cycle, because the constraints have no multicycle path. Where a word-logic path was longer, a register in the cycle between two word edges takes its first part. The word logic changes only at word edges, so that register already holds the right value at the next word edge and no word of latency is added. The registers placed this way are the chunk sums of `word_adder` (8-bit chunks, the carry selected at the word edge), the checker's error counts per nibble, the sequencer's timer compares, the offset search's trial code and distance, and the engine's sum. Only the checker gained latency (see Training and PRBS).

A pre-layout synthesis at the slow corner puts the worst register-to-register path of `lane_ctrl` at 0.75 ns and that of `zcal_engine` at 0.66 ns, against 1.91 ns and 0.98 ns for the logic of commit f1246d3 with its 500 MHz clocks taken as 1 GHz clocks. The run mapped commit e8c68b8 with Yosys onto the ASAP7 SS libraries as the stock flow does (its full-adder extraction included) and timed it in OpenSTA with one ideal 1 GHz clock a die and no wires. The worst paths are the even and odd counts of ones for the offset search and the checker's sum over nibbles.

`zcal_engine` runs on clk_word too, with its own divide-by-2 and its own reset synchroniser rather than an enable input. It serves the whole bundle, so its 2 ns steps and its zcal_clk should depend on no lane, and a lane's restart must not disturb it.

`rst_n` is asynchronous and resets the TX half through a two-flop synchroniser on clk_word. The RX half has no reset of its own. Its flip-flops are cleared while ck_en is low and leave reset through a two-flop synchroniser on rclk_word, so the RX half starts only once the forwarded clock runs (R20, R30). A restart drops ck_en, which resets the RX half and its dividers, so training always runs again.

A register write must wait for the TX reset synchroniser, which lets go two clk_word cycles after `rst_n` rises.

## Bring-up

After reset the sequencer starts by itself. Every time-out counts word cycles (2 ns) of clk_word, which runs from the bench phases whether or not the forwarded clock does (R1).

| phase | drivers | term_en | leaves when | time-out (cycles) | on time-out |
|---|---|---|---|---|---|
| ZCAL | both off | MODE | the engine's done flag arrives, codes loaded | 6144 | default codes 57/57, zcal_fail |
| CLOCK | clock driver on | MODE | the clock driver's enables have been high for 16 cycles, then ck_en rises | | |
| OCAL | clock driver on, data driver off | on | both searches done on the RX half | 1536 | trims 0, ocal_fail |
| TRAIN | both on, marker sent | MODE | the RX half finds the marker unrotated | 2048 | link stays down (HALT) |
| LINK | both on | MODE | | | |

The timeout phase field of STATUS reads 1, 3 or 4 after a time-out in ZCAL, OCAL or TRAIN. With `cal_bypass` set the sequencer skips ZCAL and OCAL and uses ZCODE and TRIM as written. With the bit-slip override set it skips TRAIN and uses the written slip.

On the model at its typical values both calibrations finish 4.42 us after reset (`signoff sim signoff/lane.toml logic`, case long, commit ed52da4), against the 20 us limit. By the cycle counts, the worst case (a ZCAL time-out followed by an OCAL time-out) ends about 15.4 us after reset.

The data driver's group enables are the ZCODE codes while the data driver is on and zero otherwise, and `dm_en` follows the data driver. The clock driver's enables work the same way with the clock driver. Changing MODE moves only term_en and the de-emphasis setting, and every code is kept.

## Impedance calibration

The engine runs four successive approximations in half units, each over 8 bits (a 7-bit code and the replica's half unit): pull-up straight, pull-up swapped, pull-down straight, pull-down swapped. Every step settles for 16 cycles and then strobes the comparator 8 times, taking the majority. zcal_out is high when the replica node is above the reference in both swap states, so the engine reads a high zcal_out as a pull-up that is too strong and as a pull-down that is too weak (too_strong = zcal_out ^ zcal_sel). zcal_swap reverses the comparator's inputs inside zcal_comp, which changes only the sign of its offset, so the offset cancels in the sum of the two runs.

The sum S of the two half-unit results is kept unrounded. During the pull-down search the pull-up replica holds (S+1)/2 half units, and the code sent to the lanes is (S+3)/4 rounded down, which is the nearest whole code to the mean balance point. For example, runs that end at 113 and 115 half units (56.5 and 57.5 units) send code 57.

A phase fails when either run ends at 0 or above 253 half units, when the comparator's strong count does not rise by at least half of the strobes between one half unit below the result and two above it, or when the sent code lies outside 24 to 120. A failed phase sends its default code (57) and raises its fail bit. When the pull-up fails, the pull-down is not searched and fails with it, because a pull-down matched to an uncalibrated pull-up is no calibration.

## Offset calibration

During OCAL the data driver is off and the data termination on, so both sampler inputs sit at the centre tap while the forwarded clock runs. Sampler 0 makes the even bits of each received word and sampler 1 the odd ones, so each `ocal_search` gets 16 decisions per word. The 16:32 stage counts the ones of each sampler as the word is assembled, half a word at a time, and the search takes those counts.

The search works on the signed trim -31 to +31 and sends it in sign-magnitude form (sign in bit 5). Each step discards 12 words while the new trim reaches the decisions, then takes the majority of 64 decisions. A decision of 1 means the trim must go down. Six steps of successive approximation find a pair of codes where the majority changes. We then count the ones again at six codes around that pair, the pair itself first and then one and two codes further out on each side, and keep the code whose count is nearest to 32. A whole search takes 218 words (436 ns), well inside the OCAL time-out.

The local search is there because the sampler's trim is not monotonic under mismatch. Its 1-fin legs run near threshold, so a single step can be as large as 8 mV or even go backwards, and the successive approximation can then stop at a pair that is not the best one nearby. For example, a sampler that reads +1.6, -0.24, +0.63 and -1.74 mV at trims -5 to -2 leaves the approximation at the pair -5 and -4, and the local search keeps -4.

When both codes of the pair are unanimous, their counts cannot say which one lies nearer to the crossing, and the residual can be up to that whole step. The code of smaller magnitude is measured first and wins the tie, because it has fewer trim legs on, so it moves least when the legs' strength drifts with temperature.

A search fails and leaves its trim at 0 in three cases:

- no crossing lies inside the range (the approximation ends at an end of it),
- the largest count among the three upper codes is not at least 32 above the smallest count among the three lower codes,
- the kept code is beyond +-28.

The second rule catches a decision that does not follow the trim, such as one made by noise alone or a trim far too weak, and it still holds where the curve steps backwards inside the window.

The pytest file `tests/test_ocal_search.py` runs the search in Icarus at twice its step rate with every second edge enabled, as in `lane_ctrl`, with 0.5 mV of decision noise, against made-up threshold curves with known answers: linear offsets of both signs, crossings near either end of a step, two curves that step backwards near the crossing, unanimous pairs, the LIMIT boundary (crossings at 28.1 and 29.0 codes), offsets of +-80 mV, and decisions made by noise alone, by a trim of 20 uV a step and by a trim of the wrong polarity.

| port | dir | function |
|---|---|---|
| `clk`, `rst_n` | in | clock and asynchronous reset |
| `enable` | in | the search steps at the edge that ends a cycle with enable high, and enable must be low in the cycle before |
| `start` | in | pulse at one enabled edge, starts a search from any state |
| `decision_ones` | in | how many of the WIDTH decisions at zero input are high |
| `decision_valid` | in | the decisions of this step count |
| `trim[5:0]` | out | trim code, sign in bit 5, held after `done` |
| `busy`, `done`, `fail` | out | search state |

Parameters are `WIDTH` (decisions per valid step), `VOTES` (64), `SETTLE` (valid cycles discarded after each change of trim) and `LIMIT` (28).

## Training and PRBS

During TRAIN the TX half sends the marker 0xB4E12D3C in every word. Its 32 rotations all differ. The RX half assembles 32-bit words, forms the 64-bit window of the present and previous word and takes 32 bits from the slip position. It waits three cycles after each slip, and when the marker has not arrived it moves the slip by one. Four markers in a row end training (R9).

In LINK the TX half sends PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) when `prbs_en` is set, and `tx_data` otherwise. The first PRBS word is all ones, which seeds the generator. The checker predicts every bit from the received bits before it, so it locks at once, and it starts counting 16 words after the RX half sees PRBS to let the first PRBS words arrive. Each bit that differs from its prediction counts one error, and so does every all-zero word, which PRBS never sends, so a receiver that reads only zeros shows errors (R14). The errors of a word reach the RX half's 16-bit saturating count two words after the word itself, because the count is formed in steps (see Clocks and resets). A four-phase handshake of about ten words moves that count into the 32-bit PRBS_ERR and restarts it. The TX half reads the handshake's acknowledge one word after its synchroniser, so the snapshot has settled for at least two cycles when `word_adder` takes it. A reading therefore lags the line by a few tens of nanoseconds, and the bench waits 100 ns before it reads.

## Register bus

The bus is synchronous to clk_word and is taken only at word edges, the edges that end a cycle with `tx_word_en` high. Between them its inputs are ignored. A write takes effect at the word edge where `reg_write` is high. A read returns `reg_rdata` one word after the word edge where `reg_read` is high, and a read of PRBS_ERR clears it.

| address | register | bits | access | reset |
|---|---|---|---|---|
| 0 | MODE | 0: long (1) or short (0) | rw | 1 |
| 1 | CTRL | 0: start (write 1 to restart the bring-up), 1: prbs_en, 2: prbs_sel (0 PRBS7, 1 PRBS31), 3: cal_bypass, 4: bit-slip override, 12:8: slip | rw | 0 |
| 2 | STATUS | 0: zcal_done, 1: ocal_done, 2: zcal_fail, 3: ocal_fail, 6:4: timeout phase, 7: link_up, 20:16: slip in use | r | 0 |
| 3 | ZCODE | 6:0: pull-up code, 14:8: pull-down code | rw | 57, 57 |
| 4 | DEEMPH | 3:0: units in short mode, 7:4: units in long mode | rw | 0, 4 |
| 5 | TRIM | 5:0: trim0, 13:8: trim1 | rw | 0, 0 |
| 6 | PRBS_ERR | 31:0: errors, saturating | r, cleared on read | 0 |

ZCODE is loaded from the engine at the end of ZCAL and TRIM at the end of OCAL. A later write replaces the codes that the drivers or samplers get.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| `rst_n` | in | async | TX reset |
| `clk_word` | in | 1 GHz | TX word clock from the lane |
| `tx_word_en` | out | clk_word | high in the cycle that ends at a TX word edge |
| `reg_addr[2:0]`, `reg_write`, `reg_wdata[31:0]`, `reg_read` | in | clk_word, word edges | register bus |
| `reg_rdata[31:0]` | out | clk_word, word edges | read data |
| `zcal_done`, `zcal_fail_pu`, `zcal_fail_pd`, `zcal_pu[6:0]`, `zcal_pd[6:0]` | in | engine | the engine's broadcast, codes stable while done is high |
| `tx_data[31:0]` | in | clk_word, word edges | user word, bit 0 sent first |
| `rx_word_en` | out | rclk_word | high in the cycle that ends at an RX word edge |
| `rx_data[31:0]`, `rx_valid` | out | rclk_word, word edges | aligned received word |
| `cal_done`, `link_up` | out | clk_word, word edges | both calibrations finished, link trained |
| `txd[15:0]` | out | clk_word | word to ser16 |
| `zpu_en[6:0]`, `zpd_en[6:0]`, `dm_en` | out | static | data driver enables |
| `czpu_en[6:0]`, `czpd_en[6:0]`, `cdm_en` | out | static | clock driver enables |
| `deemph[3:0]` | out | static | de-emphasis units of the present mode |
| `term_en`, `ck_en` | out | static | data termination, receive clock path |
| `trim0[5:0]`, `trim1[5:0]` | out | static | sampler trims |
| `rclk_word` | in | 1 GHz | RX word clock from deser16 |
| `rxd[15:0]` | in | rclk_word | received word, taken on the rising edge (R15) |

`zcal_engine` has `clk` (clk_word), `rst_n` and `start` in, drives the replica through `pu_code[6:0]`, `pu_half`, `pd_code[6:0]`, `pd_half`, `zcal_sel`, `zcal_swap` and `zcal_clk`, reads `zcal_out`, and broadcasts `zpu_code[6:0]`, `zpd_code[6:0]`, `done`, `fail_pu` and `fail_pd`. It starts by itself after reset. A `start` pulse must last two clock cycles, so that one of the engine's own step edges sees it.

## Verification

The logic bench (`tb/logic/tb_logic.sv`) joins two `lane_ctrl`, two `lane_model`, one `zcal_engine` and one `zcal_replica_model`, so both lanes share the engine and one replica. It runs one case per Verilator run on the model's built-in typical values, and `benches/logic.py` builds it, runs every case, then the reset test, and prints `failures` and `unknown_outputs`. Every case also fails on a model assertion, on ck_en high without the clock driver's enables, or on ck_en rising less than 16 word cycles (32 ns) after them.

| case | review item | what is checked |
|---|---|---|
| long | R1, R7, R14, R30 | both calibrations done within 20 us, no fail bits or time-outs, both lanes drive the engine's codes, rclk_word starts, each trim leaves less than 2 mV of offset with 12 and -20 mV added on lane 1, PRBS7 and PRBS31 free of errors, long to short and back with errors, codes and trims unchanged, a receiver stuck at zero in short mode counting at least 400 errors in 1 us and recovering, a restart through CTRL dropping link_up and ck_en and training again |
| short | R8 | calibration from reset in short mode (termination on only during OCAL), PRBS7 free of errors |
| rref_open, rref_short | R6 | zcal_fail set, codes 57/57 in both lanes, the lanes still come up |
| offset | R6 | 80 mV on lane 0's sampler 0 sets ocal_fail with trim0 at 0 |
| divider | R9 | one run for each start state 0 to 7 of the model's RX divider, each lane trains and runs PRBS7 free of errors |

The reset test (`tb/reset/tb_reset.sv`, Icarus) holds reset for 40 ns with both word clocks running and checks every output of `lane_ctrl` and `zcal_engine` each nanosecond from then until 2 us after release.

## Results

| figure | value | run |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/lane.toml logic`, commit ed52da4 |
| logic.unknown_outputs | 0 | the same run |
| logic.failures with tests/faults/checker_tap.patch applied | 30 (every PRBS7 check) | `benches/logic.py` on a patched copy of commit ed52da4 |

The bench took 58.5 CPU seconds in that run. Most of it is the Verilator build, and the 13 simulations take about 2 CPU seconds each.

## Engine on the transistor replica

Bench `zcal_loop` runs the engine against the transistor replica (`spice/zcal_replica.sp` with `zcal_comp`) at one corner. CI runs it at tt, and `make zcal-loop CORNER=ss` runs it at another corner outside CI. Because the engine is deterministic, we replay it. The Icarus harness `tb/zcal_loop/tb_zcal_loop.sv` runs `zcal_engine` from reset on the decisions found so far and stops at the first strobe that has none, printing the replica state that the engine asks for. `benches/zcal_loop.py` then answers the eight strobes of that step with one ngspice transient and runs the harness again, until the engine is done or 48 steps have passed (it needs 40).

In each step the replica starts from its operating point at the requested codes, zcal_sel and zcal_swap, which is where the engine's 32 ns of settling leave it. Rref is 200 ohm times rref_scale with 150 fF on zcal_pad. zcal_clk comes from a 200 ohm source with 20 ps edges and is high for 4 ns in every 8 ns, as the engine drives it, and each decision is read 100 ps before the clock falls, where the engine takes it. The comparator's output latch starts where the step before left it. Afterwards one operating point at the sent codes gives the pull-up (from zcal_pad into Rref) and the pull-down (from its divider with pull-up bank B, which holds the same code as bank A on the pad).

The first runs found two faults, which are now fixed (see the design notes under "Impedance calibration" and "Logic"). The engine read zcal_out with the wrong polarity, so it failed at every corner and sent the default codes 57/57. It now reads a high zcal_out as a pull-up that is too strong and as a pull-down that is too weak in both swap states, and the replica model behaves as the transistors do. With the polarity corrected, every search still stopped about 6 mV high, because the comparator's inputs carried unequal loads and the StrongARM's kickback moved cmp_in further than zcal_ref. cmp_in now carries 200 fF, as zcal_ref does.

| corner | zpu / zpd | fail_pu / fail_pd | decisions | pull-up, ohm (against 200) | pull-down, ohm (against 200) | pull-down against pull-up | pull-up against Rref as built | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 57 / 57 | 0 / 0 | 320 | 200.8 (+0.40 %) | 200.1 (+0.04 %) | -0.36 % | +0.40 % | 584 |
| ss | 75 / 72 | 0 / 0 | 320 | 200.6 (+0.32 %) | 201.0 (+0.51 %) | +0.18 % | -0.67 % | 644 |
| ff | 45 / 45 | 0 / 0 | 320 | 197.7 (-1.16 %) | 200.2 (+0.11 %) | +1.28 % | -0.16 % | 675 |

The tt row is from `signoff sim signoff/lane.toml zcal_loop --corner tt` and the ss and ff rows from `benches/zcal_loop.py --corner ss` and `--corner ff`, all on the replica, engine and bench of commit 870b27c. The one-clock engine gives the same tt row (decisions, codes and resistances) in `benches/zcal_loop.py --corner tt`, the command of `make zcal-loop`, at commit ed52da4. At ff two steps stalled and were run again with time points every 5 ps. For comparison, the model bench found 57/57, 76/72 and 44/45 at tt, ss and ff (CI run of 063da8d), and bench zcal's emulated half-unit search 57/58, 75/73 and 45/46 (`signoff sim`, commit 870b27c). Rref as built is 200, 202 and 198 ohm at tt, ss and ff (rref_scale).

A run takes 40 steps and costs 584 to 675 CPU s, 8 to 20 CPU s a step on a loaded machine (37 s for a step that was run again) plus a few seconds for the harness. The bench's rows (`zcal_loop_fail_bits`, `zcal_loop_pu_match`) are judged at tt only because of that cost. `--adapt` is a diagnostic only. It feeds the engine out ^ zcal_sel ^ zcal_swap, the polarity that the engine assumed before its fix, and the search then fails.
