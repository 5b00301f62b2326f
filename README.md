# rionblsram

rionblsram is a 16 word by 16 bit single-port 6T SRAM hard macro on IHP SG13G2, for the packet buffer of a low-power 2.4 GHz radio SoC whose digital rail droops to 1.0 V. It uses sg13_lv devices alone and one supply of 1.0 to 1.32 V, over -40 to 85 C. Writes use a transient negative bit-line assist. Half-way through the write wordline the write driver lets go of the bit lines, and a falling BIT_EN edge couples the low bit line below ground through one MIM capacitor per bit line, so no negative supply is needed.

```
            A[3:0]  WLEN WE ASSIST           D[15:0] NSEL[15:0] PRE_N SAE
               |      |   |   |                   |         |       |    |
   +-----------v------v-+ |   |   +---------------v---------v-------v----v---+
   | predecoder 2x(2:4) | |   |   |  16 columns, each:                       |
   | 16 row_driver      |=WL[15:0]=>  16 bitcell (rows 15..0)                |
   +--------------------+ |   |   |  precharge (PMOS precharge-EQ + keeper)  |
   +--------------------v-v---v-+ |  write_driver (NSEL pass gates)          |
   | boost_generator:           | |  2 cap_cmim (BL, BLB) to BIT_EN          |
   | replica row -> delay chain |=BIT_EN,REL=> sense_amp, SR output latch    |
   | -> set/reset -> BIT_EN drv | +-------------------------------------+----+
   +----------------------------+                                       Q[15:0]
```

A word is one row, so a write reaches every column whose NSEL bit is set. The boost generator's replica wordline is a 17th row driver with the load of a real row, so its far end rises with the selected wordline's far end. It starts an inverter delay chain whose tap drives REL, which turns off the write drivers' pass gates, and one stage later the BIT_EN driver into the 32 boost capacitors.

Between operations the macro can be put in standby. A footer in each column then lets the cells' ground VSSA rise, held by two minimum diodes in series, to 0.16 to 0.59 V depending on the corner and supply (snm bench's operating point, 40 samples; 0.27 V at tt 1.0 V and 0.30 V at tt 1.2 V on the nominal sample), the bit lines float, and a 180 um PMOS header cuts the periphery supply VDDP (decoder, boost generator, write drivers, sense-amplifier output logic) from VDD, while clamps hold every wordline, the replica wordline and REL low. Every PMOS whose drain touches a bit line or a sense node has its n-well on VDD.

## Results

The column benches (write, read, leakage, model and the column's own `column_write`) simulate the drawn column as its Magic extraction, capacitance only. The energy and macro benches take the schematic copy of the column, the snm bench the schematic bit cell and the offset bench the schematic sense amplifier. Each corner runs at its own temperature and passives: tt 27 C, ss -40 C with passives wcs, ff 85 C with passives bcs, sf -40 C and fs 85 C. The table is the sign-off table of run L, the whole `.ci/run` on a clean clone with an empty HOME at the commit "Planted fault bitcell_swapped_sizes: context of the redrawn bit cell", each figure the worst of 40 samples over the row's corners unless stated, with the range over all runs in brackets. The sign-off labels the macro's rows "met on the schematic", since its configuration is of kind models, but the cells file of every column run shows the column as extracted by Magic. The three rows marked missed are open items with their recorded attempts in `signoff/pending`.

| Figure | Limit | Worst (run L) | Where | Status |
|---|---|---|---|---|
| Full 16x16 macro writes and reads back a checkerboard and its inverse, typical corner | at most 0 | 0 | tt | met on the schematic |
| Full 16x16 macro writes and reads back a checkerboard and its inverse, every corner | at most 0 | 0 | tt | met on the schematic |
| Write energy per 16-bit word, full 16x16 macro, typical corner, 1.2 V, 27 C (pJ) | at most 2.5 | 2.321 (2.304 to 2.321) | tt sample 18 | met on the schematic |
| Standby leakage of the whole array per bit, fast corner, 85 C, 1.32 V (nA) | at most 2 | 1.567 (1.475 to 1.567) | ff sample 13 | met on the schematic |
| Far-cell bit-line undershoot during write, 1.0 to 1.32 V (mV) | at least -300, at most -80 | -134.6 (-211.5 to -134.6) | ff vdd=1.0 sample 15 | met on the schematic |
| Write time, wordline rise to storage-node crossing, 1.0 V (ns) | at most 1.3 | 0.2011 (0.07747 to 0.2011) | ss vdd=1.0 sample 38 | met on the schematic |
| Write time of the copy with the assist disabled, 1.0 V, printed beside the write time (ns) | at most 1.3 | 0.1884 (0.07395 to 0.1884) | ss vdd=1.0 sample 27 | met on the schematic (stretch) |
| Write time of the drawn column alone, wordline rise to storage-node crossing, 1.0 V, pins driven by kit buffers (ns) | at most 1.3 | 0.1214 (0.06352 to 0.1214) | ss vdd=1.0 | met |
| Read access, wordline rise to valid sense-amplifier output, 1.0 V (ns) | at most 3.5 | 2.025 (1.745 to 2.025) | ss vdd=1.0 sample 36 | met on the schematic |
| Read static noise margin (butterfly), 1.0 V (mV) | at least 80 | 134.2 (134.2 to 241) | ff vdd=1.0 sample 35 | met on the schematic |
| Unselected cell in the written column, storage-node dip, fast corner, 85 C, 1.32 V (mV) | at most 250 | 8.081 (6.609 to 8.081) | ff vdd=1.32 sample 13 | met on the schematic |
| Unselected cells in the written column that flip, fast corner, 85 C, 1.32 V | at most 0 | 0 | ff vdd=1.32 sample 1 | met on the schematic |
| Sense-amplifier input offset, untrimmed, standard deviation over 40 samples (mV) | no limit | 16.59 | tt, sigma of 40 samples | measured on the schematic (stretch) |
| Write failures in the mismatch run at 0.9 V, slow corner, -40 C | at most 0 | 0 | ss vdd=0.9 sample 1 | met on the schematic (stretch) |
| Real-number model against the transistors, write time error (%) | at most 15 | 2.851 (0.544 to 2.851) | ss | met on the schematic |
| Sequencer self-checking bench around the model, failures | at most 0 | 0 | tt | met |
| Sequencer reset test in Icarus, unknown outputs after reset | at most 0 | 0 | tt | met |
| Sequencer after the stock flow, worst setup slack of the slow and fast corners, 5% derate (ns) | at least 0 | 0.1553 | tt | met |
| Sequencer after the stock flow, worst hold slack of the slow and fast corners, 5% derate (ns) | at least 0 | 0.0586 | tt | met |
| Sequencer after the stock flow, routing violations | at most 0 | 0 | tt | met |
| Real-number model, far-cell undershoot at 1.0 V (mV) | at most -80 | -153.1 (-162.9 to -153.1) | ff | met on the schematic |
| Real-number model, far-cell undershoot at 1.32 V (mV) | at least -300 | -226.9 (-226.9 to -202.3) | ss | met on the schematic |
| Sequencer after the stock flow, worst setup slack at 1.0 V: slow Liberty cells slowed by the delay ratio of a kit stdcell chain at ss 1.0 V, 5% derate (ns) | at least 0 | -0.0847 | tt | missed |
| Release lead, pass-gate gates at 0.3 V to BIT_EN at 90 %, far column, drawn row loads, 1.0 V (ps) | at least 0 | 64.94 (64.94 to 107.1) | ss vdd=1.0 sample 20 | met on the schematic |
| Release lead at 0.9 V, slow corner, -40 C (ps) | at least 0 | 68.11 (68.11 to 100.2) | ss vdd=0.9 sample 2 | met on the schematic |
| Wordline far end under 10 % before PRE_N falls, margin, drawn row loads, 1.0 V (ns) | at least 0 | 0.2843 (0.2843 to 0.5115) | ss vdd=1.0 sample 8 | met on the schematic |
| Wordline far end under 10 % before PRE_N falls, margin, 0.9 V, slow corner, -40 C (ns) | at least 0 | 0.01459 (0.01459 to 0.06877) | ss vdd=0.9 sample 8 | met on the schematic |
| Writes that do not complete (far cell written to 0 and to 1 with the assist, and the 15 neighbours of the word), 1.0 and 1.32 V | at most 0 | 0 | tt vdd=1.0 sample 1 | met on the schematic |
| Unselected cells in the written column that flip, 1.0 and 1.32 V | at most 0 | 0 | tt vdd=1.0 sample 1 | met on the schematic |
| Unselected cells in the written column that flip, 0.9 V, slow corner, -40 C | at most 0 | 0 | ss vdd=0.9 sample 1 | met on the schematic |
| Read outputs that do not hold through the next precharge and a following write, 1.0 V | at most 0 | 0 | tt vdd=1.0 sample 1 | met on the schematic |
| Hold margin (butterfly) of the cell between VDD and the settled standby VSSA, 1.0 and 1.32 V (mV) | at least 50 | 127.6 (127.6 to 438.4) | sf vdd=1.0 sample 16 | met on the schematic |
| Full 16x16 macro, wrong bits when every row is read back after waking from the settled standby, every corner | at most 0 | 0 | tt | met on the schematic |
| Far-cell undershoot of BLB in the assisted write of a 1, 1.0 to 1.32 V (mV) | at least -300, at most -80 | -138.5 (-217.5 to -138.5) | ff vdd=1.0 sample 17 | met on the schematic |
| Energy of the assist, the word with the assist less the same word with ASSIST low, typical corner, 1.2 V, schematic (pJ) | at most 0.5 | 1.077 (1.058 to 1.077) | tt sample 18 | missed on the schematic |
| Write energy per word with the assist against the second version's budget, typical corner, 1.2 V, schematic (pJ) | at most 1.7 | 2.321 (2.304 to 2.321) | tt sample 18 | missed on the schematic |

Run L took 43.5 minutes wall on 8 cores and 19,200 cpu-seconds (user and system time of `.ci/run` and everything that it started), ending SIGNOFF PASS on the column and SIGNOFF OPEN on the macro, whose only failures are the three open items. Run K2, the same run on the commit "Failure notes: the bridge delay's time reversals; ..." before the schematics were redrawn and the write and energy decks took their lines from the generator, took 41.7 minutes and 17,800 cpu-seconds with the same verdicts. Its worst figures differ from run L's by at most 2.7 ps in the release lead, 1.7 ps in the wordline's closing margin and 0.2 % in the energies, since the decks' saved vectors and the order of their lines changed between the two. The cost of each bench is in `doc/cpu.rst`. In the same run the macro woke from the settled standby in 0.892 ns at tt, 1.331 ns at ss, 0.729 ns at ff, 1.015 ns at sf and 0.856 ns at fs (VDDP, every column's VSSA and the end columns' bit lines within 20 mV of their levels, printed only). The assist's worth (write Vmin and write margin with and without it) is in the datasheet, from `make assist`.

Run C is `make crossings` (22.4 minutes with its leakage part) and run C2 its write part again, both made before the row wires carried the drawn pitch's load; their results and the plan's unlocked budgets are in `doc/crossings.rst`. Earlier whole runs on clean clones are named in the documents: run E on the schematic column, run F at the commit "Drawn column in the macro's sign-off: ..." (105 minutes, SIGNOFF PASS on both), run G at the commit "CI time: trapezoidal macro transient ..." (40 minutes, SIGNOFF FAIL, because one leakage sample gave no value), run H at the commit "Leakage notes: ..." (47 minutes, SIGNOFF PASS on both, with the write bench's neighbour MIMs under-counted), and run I at the commit "Write bench: 15 separate neighbour columns again, ..." (47 minutes, SIGNOFF PASS on both, before the drawn row loads); see `doc/design_failures.rst`. The datasheet in `doc/datasheet.rst` gives the timing, standby, the assist's cost and worth, and the design note.

Not met:

- The assist's energy is 1.06 to 1.08 pJ (run L) against the design's 0.5 pJ budget, and the assisted word 2.30 to 2.33 pJ against 1.7 pJ (the specification's 2.5 pJ is met). The loads that no sizing of the boost generator changes take about 0.46 pJ at the present 11.84 um column pitch; the datasheet gives the split by part.
- The sequencer's setup slack at 1.0 V is -0.085 ns after five recorded attempts.
- The plan's wake-up budget of 1.2 ns is missed at ss 1.0 V -40 C (1.331 ns in run L, inside the one period that the sequencer leaves).
- The plan's release-gap budget of 20 to 40 ps is missed (106 to 148 ps at 1.0 V over the five corners in run K2), and neither share of the plan's leakage budget is met: the columns take 0.95 to 1.01 nA per bit against 0.5, and the periphery 0.52 to 0.57 against 0.5 (run K2; the specification's 2 nA is met).
- CI costs 17,800 to 19,200 cpu-seconds (runs K2 and L) against the 13,000 that would let a 2-core machine finish inside 120 minutes (see `doc/cpu.rst`).

## Verification

The drawn column is simulated as its Magic extraction (capacitance only) wherever a bench holds a column: the write, read, leakage and model benches, and the column's own `column_write` bench in `signoff/column.toml`. Two benches take the schematic copy `column_schematic`, which the Makefile writes from `spice/column.spice` with its estimated bit-line wires. The energy bench does so because the specification sets write energy on the schematic. The macro bench does so for time, because one run on the 16 extracted columns took 42 cpu-minutes against about 20. The snm bench holds the schematic bit cell and the offset bench the schematic sense amplifier.

The model bench (`benches/model.py`) simulates the column's write and read at 1.0, 1.16 and 1.32 V at the corner it runs at, writes the tables of write time, read access, bit-line and boost capacitance and release kick into its run folder, and runs the model (`model/rionblsram_model.sv`) in Icarus against the transistors' write time at 1.08 and 1.24 V. It also prints the model's undershoot, -r x VDD less the release kick, at 1.0 and 1.32 V, which two rows of the project's own hold to the specification's limits. The logic bench (`benches/logic.py`) runs the sequencer around the model with directed sequences and 400 random operations against a scoreboard, with tables at the slowest timing that the specification's rows allow, and the reset test, which reports any unknown output from the moment reset is asserted. Every register of the sequencer is reset asynchronously, so its outputs are known from then on. The flow bench (`flow/flow.py`) takes `rtl/sequencer.sv` through the stock OpenROAD flow on the sg13g2 stdcells with the slow and fast Liberty corners and a 5 % derate. The kit has no 1.0 V Liberty, so the flow bench also simulates a chain of kit stdcells along the worst setup path in ngspice at ss 1.0 V, -40 and 85 C and at the slow Liberty's own corner (1.08 V, 125 C), and times the routed design a second time with the worst delay ratio (1.32) as a derate. The flow's own `make lvs` fails as installed, so it is not used.

The flow differs from the platform's defaults where the kit or the macro needs it. It times the slow and fast Liberty corners together and repairs hold with a 0.05 ns margin, because the stock flow repairs one corner only. Timing is repaired after the clock tree with the constraints read again, so that the propagated clock is seen. The clock tree's clusters hold at most 8 sinks with a root buffer every 100 um, because the Liberty's fanout limit of 8 binds the tree too. Routing tracks are set on the cells' 0.48 by 0.42 um grid with a layer adjustment of 0.3, because the platform's tracks miss that grid. Fill leaves out decap cells. Ports are left unbuffered, because a port buffer adds a gate to every pin's 0.6 ns budget. While the flow repairs, the data paths' cells are slowed to 1.35 times the slow Liberty, a little above the ratio that the stdcell chain finds at ss 1.0 V, so that repair works toward the macro's 1.0 V rail. Sign-off timing is taken without that factor at the slow and fast corners, and again at 1.0 V with the measured ratio.

Every row wire carries the drawn pitch's load: each column, extracted or schematic, holds one column's share of every wordline, REL and BIT_EN (1.27, 4.12 and 1.93 fF, read from the drawn column's extraction by `layout/row_tracks.py` into `spice/row_tracks.spice`), the replica wordline carries 16 wordline shares, and the write and read benches add the shares of their 15 stand-in neighbour columns. The write bench writes the far cell to 0 and back to 1 with the assist, so that both boost capacitors couple on the extraction, and then to 0 with ASSIST low (below 1.1 V only). Rows of the project's own hold the release lead and the wordline's closing before PRE_N (every corner at 1.0 V, and ss 0.9 V), every failure count at every supply that its bench runs, BLB's undershoot, the hold margin at the settled standby VSSA (at least 50 mV, every corner at 1.0 and 1.32 V), the retention read of the macro bench, and the sequencer's setup slack at 1.0 V. The macro bench starts from the corner's own settled standby with the inverse checkerboard in every row (VDDP held at 0 V, VSSA left to the operating point), wakes, reads every row back, then writes and reads the checkerboard and its inverse with one masked row.

Four planted faults are patches that `signoff run` applies to a copy, each beginning with a note that it is a deliberate test bug:

| Fault | Slip | Caught by |
|---|---|---|
| `bitcell_swapped_sizes` | pull-down and pass-gate sizes of the bit cell exchanged | `read_snm` (snm bench) |
| `boost_capacitor_oversized` | boost capacitors 2.2 um square | `model_undershoot_1v32` (model bench) |
| `column_missing_via` | BLB's periphery tracks left without their vias to its Metal3 line | LVS of the drawn column |
| `sae_one_period_early` | the sense window opened one period early | `sequencer_bench` (logic bench) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| A[3:0] | in | Row address, valid before WLEN rises |
| D[15:0] | in | Write data |
| NSEL[15:0] | in | Per-bit write enable, high to write that bit |
| WE | in | Write cycle; arms the boost generator |
| ASSIST | in | 1 turns the transient negative bit-line assist on; 0 gives a conventional write |
| WLEN | in | Wordline window |
| PRE_N | in | Precharge and equalize, active low; returns BIT_EN high and REL low |
| SAE | in | Sense enable. It drives all 16 sense amplifiers and needs sg13g2_buf_16 or a stronger driver; with sg13g2_buf_8 the read fails at ss 1.0 V -40 C on the drawn columns (datasheet, Operating conditions) |
| STBY | in | Standby, high between operations: the array's ground is source-biased and the periphery is cut from VDD |
| Q[15:0] | out | Read data, held until the next SAE or standby |
| VDD, VSS | supply | One supply, 1.0 to 1.32 V |

## Timing

The sequencer in `rtl/sequencer.sv` runs from a 625 MHz clock, so one period is the 1.6 ns wordline window. An operation takes three periods, 4.8 ns. Times count from the clock edge that raises WLEN.

| Time | Write (WE=1) | Read (WE=0) |
|---|---|---|
| -0.8 ns | PRE_N high; A, D, NSEL, WE, ASSIST set | PRE_N high, A set |
| 0 | WLEN high; the wordline rises 0.1 to 0.2 ns later | same |
| wordline + 0.8 ns | REL turns the pass gates off and BIT_EN falls, about 30 ps later | |
| 1.6 ns | WLEN and NSEL low | WLEN low, SAE high |
| 2.4 ns | PRE_N low, WE low; BIT_EN returns high and REL low | SAE low, PRE_N low; the output latch holds Q |
| 4.0 ns | PRE_N high for the next operation | same |

With ASSIST low the delay chain is not started, the write driver holds the bit line until NSEL falls, and BIT_EN stays high. Q can be read at any time between SAE falling and the next SAE rising. A write does not disturb Q, because the output latch's set and reset inputs are gated by SAE.

Standby is entered after an operation's precharge: STBY and PRE_N rise together, so the bit lines float. To leave, STBY and PRE_N fall together one period (1.6 ns) before PRE_N rises for the next operation, which restores VDDP, VSSA and the bit lines. Q is not held through standby, because the output latch is on VDDP. The sequencer raises STBY when `standby_request` is high and no request is pending.

The sequencer takes one request at a time on its user side (`request_valid`, `request_write`, `request_address`, `request_data`, `request_mask`, `request_assist`) and raises `request_ready` when it is idle or in the last period of an operation, so operations can follow each other every 4.8 ns.

## Getting started

The tools are those of the machine: ngspice, xschem, Icarus Verilog, Magic, KLayout, netgen, Yosys and the OpenROAD flow scripts (`$FLOW_HOME`, platform ihp-sg13g2), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs. These commands do all the set-up and the work:

```
make macro     # the 16x16 macro writes and reads back a checkerboard and its inverse at tt
make logic     # the sequencer's bench around the model, and its reset test, in Icarus
make flow      # the sequencer through the stock OpenROAD flow
make test      # the measurement tests, the column's sign-off, the macro's sign-off, then the open items
make crossings # the shortest benches at the crossings of the specification's ranges, outside CI
```

`make test` is what continuous integration runs (`.ci/run`). Its sign-off steps are `signoff run signoff/column.toml`, which holds the drawn column to DRC, LVS and its own row on the extraction, and `signoff run signoff/rionblsram.toml`, which simulates every bench at its corners and mismatch samples and holds each figure to the specification. The last line of its output is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which `make test` prints at the end.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bitcell, precharge, write_driver, sense_amp, predecoder, row_driver, boost_generator, array_footer, power_switch |
| `layout/` | The Magic script that draws the column, and the script of its picture |
| `crossings/` | The crossing corners of `make crossings`, outside CI |
| `spice/` | Hand-written levels: column, row_decoder, rionblsram |
| `rtl/` | The sequencer, synthesisable SystemVerilog |
| `benches/` | ngspice decks, one per group of rows, the runners of the model and offset benches, the stimulus of the macro bench, and `generate.py`, which writes the decks' repeated lines into `benches/generated/` |
| `measure/` | Measurement scripts that read the decks' waveforms, with their tests in `tests/` |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `model/` | The real-number SystemVerilog model of the macro and its own small testbench |
| `flow/` | The script and settings that take the sequencer through the stock OpenROAD flow |
| `doc/` | Datasheet, design review, design failures, crossing results and the CPU budget |
