# housnap

housnap is a supply-droop capture macro for a power-management chip on IHP SG13G2. During a load transient it
takes eight samples of a 0.5 to 1.3 V core rail, 2 ns apart, into bootstrapped hold cells. It then converts them one
at a time with a single-slope converter: each held voltage is compared with a falling ramp while a counter runs at
100 MHz, which gives an 8-bit code with an LSB of 3.125 mV. Two-point correction from the lowest and highest cells of
the same capture maps codes to volts. You use it to tune buck compensation and to chase droop-induced timing
failures, with one macro beside each output rail.

The analog core runs from 3.0 to 3.6 V on sg13_hv devices from -40 to 125 C. The control logic is SystemVerilog on
sg13g2_stdcell at 1.2 V.

```
            phase[7:0]        sel[7:0], bus_rst               ramp_rst
                |                    |                           |
         [level shifters]     [level shifters]            [level shifter]
                |                    |                           |
 rail --20R--> [8 bootstrapped switches + 1 pF cells] --> [readout mux] --> bus --+
                                                             vrst --+            |
                                                                                 v
 iref --> [ramp generator: cascoded sink, 8 pF, reset to vrst] --> ramp --> [comparator] --> comp
                                                                                 |
 clk, rst_n, start, cell_mask --> [control: synchroniser, sequencer, counter, code bank] <--+
                                        |
                                        +--> code[7:0], code_cell, code_valid, busy, over, under
                                        +--> bank_code[7:0], bank_over, bank_under, bank_valid (by bank_cell)
```

doc/datasheet.md is the user guide for an integrator: pins, timing, the electrical characteristics over the corners,
the trim, power and area, code correction and the limits of use.

## Results

The sample array (hold bank, bootstrapped switches and readout mux) is drawn, and every bench that holds it
simulates the netlist extracted from its layout. The ramp, comparator and level shifters are schematics in
transistors with estimated wire loads, every control of the array comes through its level shifter from the kit's
buffer and inverter, and the logic runs in the loop through d_cosim. The figures below were printed by
`signoff run signoff/housnap.toml` in .ci/run on a clean clone of commit ed3808e, which ended SIGNOFF OPEN with the
one open row below and one open fault; the whole of .ci/run took 23.4 minutes on eight cores (154 CPU minutes in
all). The same run caught
three of the macro's four planted faults and the one of the drawn array. The fourth, the shorted ramp cascode, no
longer fails the linearity row (Real-number model, below) and stands on the pending list.

| row | limit | figure | corner | source | bench |
| --- | --- | --- | --- | --- | --- |
| settling, rail source stepped 1.1 to 1.3 V 1.5 ns before the sampling instant found against that source | at most 1 mV | 0.136, 0.096, 0.197 mV | tt, slow_cold, fast_hot | extracted | settle |
| settling in 1 ns (stretch), the same step 1 ns before the same instant | at most 0.5 mV | 0.494, 0.541, 0.552 mV | tt, slow_cold, fast_hot | extracted | settle |
| tracking | at most 1.5 mV | 0.368, 0.197, 0.859 mV | tt, slow_cold, fast_hot | extracted | track |
| droop, and its 1 mV stretch | at most 3 mV | 0.361 mV | fast_hot | extracted | droop |
| whole circuit | at most 2 LSB | 0.427, 0.000, 0.721 LSB | tt, slow_cold, fast_hot | extracted array | capture, cells 0, 3, 7 |
| whole circuit, mismatch | at most 2 LSB | 0.570 LSB worst of 5 samples | tt | extracted array | capture, fixed seeds |
| full readout | at most 2 LSB | 0.570 LSB worst of cells 1 to 6 | tt | extracted array | readout |
| supply | at most 2 LSB | 0, 0, 0 LSB | tt at -40, 27, 125 C | extracted array | supply, 3.0 to 3.6 V |
| power | at most 700 uW | 311.6 uW (124.8 VDDH, 186.7 logic estimate) | tt | extracted array, routed logic | power |
| linearity | at most 1 LSB | 0.113, 0.118, 0.338 LSB (0.169, 0.196, 0.479 since, below) | tt, slow_cold, fast_hot | model | linearity |
| model agreement | at most 1 LSB | 0 LSB in whole codes (0.081 LSB in fractional codes since, below) | tt | model against extracted array | agreement |
| logic bench | no failure | 0 failures | none | RTL and model in Icarus | logic |
| reset test | no unknown output | 0 | none | RTL in Icarus | logic |
| slack at the slow stdcell corner | at least 0 ns | 0.267 ns | 1.08 V, 125 C, 5 % derate | routed logic | flow |
| slack at the fast stdcell corner | at least 0 ns | 0.104 ns | 1.32 V, -40 C, 5 % derate | routed logic | flow |
| routing | no violation | 0 routing, 0 antenna | none | routed logic | flow |

Since that run the control starts a readout on the rising edge of start, releases the ramp at tick 6 and ends each
conversion two cycles after its count is latched, a start with an empty mask clears every bank_valid bit, rst_n is
released through two flops, IREF is trimmed from codes alone, and the model holds each cell to its own line and
aperture delay. The rows that these touch were run again one bench at one corner with `signoff sim
signoff/housnap.toml BENCH --corner CORNER -j 1` on the extracted array with the converter as schematics, on
commit cdf446c or the commits after it that changed no circuit:

| row | figure | corner | note |
| --- | --- | --- | --- |
| whole circuit | 0.143, 0.000 LSB | tt, slow_cold | readout of cells 0, 3 and 7 in 4.49 us; slow_cold's five mismatch samples 0 LSB |
| full readout | 0.572 LSB | tt | eight cells of the staircase in 12.43 us, busy rising to busy falling |
| power | 330.9 uW (125.0 VDDH, 205.8 logic estimate) | tt | over one conversion of cell 3, 1.38 us from busy rising to falling |
| linearity | 0.169, 0.196, 0.479 LSB | tt, slow_cold, fast_hot | model |
| model agreement | 0.081 LSB on fractional codes | tt | model against extracted array |
| logic bench, reset test | 0 failures, 0 unknown bits | none | RTL and model in Icarus |
| slack, slow and fast stdcell corners | 0.215, 0.134 ns | flow's own | routed control of 782 cells, 14,100 um2 |
| window ends | 0 flagged cells | tt, slow_cold, fast_hot | commit 8b47884, trim from codes |

The logic's estimate is averaged over its own gate-level conversion of 1.57 us, with the crossing 147 counts after the
release. Its energy per conversion fell from about 538 to 323 pJ, and its average rose because the conversion is
shorter.

signoff/sample_array.toml judges the drawn array on its own: DRC and LVS clean, extraction done, and settling
0.147, 0.099 and 0.187 mV at tt, slow_cold and fast_hot on the extracted netlist, with the kit's buffer and inverter
extracted by Magic where the macro's run takes their SPICE netlists. It ended SIGNOFF OPEN in the same CI run,
because the settle bench drives the array through the level shifters, which are not drawn yet.

The project adds rows of its own from the design review and the error budget, all judged in the same run:

| row | limit | figure | corner | source |
| --- | --- | --- | --- | --- |
| joining kick | at most 0.7 mV | 0.364, 0.296, 0.389 mV | tt, slow_cold, fast_hot | extracted |
| joining kick at its worst crossing | at most 0.7 mV | 0.541 mV | slow_cold at VDDH 3.6 V | extracted |
| settling in 1 ns at its worst crossing (stretch), the same step and instant | at most 0.5 mV | 0.723 mV | fast_hot at VDDH 3.0 V | extracted |
| cell-to-cell mismatch at cell 3 | at most 0.2 mV | 0.149 mV worst of 5 samples | tt | extracted |
| window ends, 0.505 and 1.295 V without a flag | no flagged cell | 0 | tt, slow_cold, fast_hot | extracted array |
| device stress in steady state | at most 3.6 V | 3.602 V, open | slow_cold, fast_hot at VDDH 3.6 V | extracted array |
| device stress at edges | at most 3.96 V | 3.910, 3.912 V | slow_cold, fast_hot at VDDH 3.6 V | extracted array |
| comparator recovery | at most 20 ns | 5.02 to 5.11 ns | every corner | schematic |
| kT/C noise from .noise | 0.9 to 1.1 of kT/C | 0.95 to 1.05 | every corner | schematic |
| level shifter at its weakest crossing | at most 1 ns | 0.927 ns | slow_cold at 3.6 V and 1.08 V | schematic |
| ramp linearity | at most 0.5 mV | 0.09 to 0.17 mV | every corner | schematic |
| mux supply shift | within 1 mV | 0.20 to 0.51 mV | every corner | schematic |

The row marked open stands on the pending list with its reason and its three attempts, and doc/failures.rst
records them. Over twenty fixed seeds (`make mismatch-seeds`) cell 3's residue reads 0.521 mV worst, one sample of
twenty over the 0.2 mV line, which also stands on the pending list. The crossings that no locked corner has are in
doc/crossings.rst.

## Use

```
make capture     # capture and convert cells 0, 3 and 7 at typical; prints a table and writes doc/capture_tt.png
make test        # build, unit tests, the own rule check, then signoff run on every configuration in signoff/
make layout      # draw the sample array with the kit's PCells: build/layout/sample_array.gds
make rules       # the own rule check of build/layout/sample_array.gds
make coupling    # extracts the sample array and prints the coupling into each hold node
make signoff-array  # DRC, LVS, extraction and the settling row of the drawn array (signoff/sample_array.toml)
make crossings   # each block's shortest bench at four crossings outside the locked corners, about 40 minutes
make model-plots # the linearity bench at tt, slow_cold and fast_hot; writes doc/transfer.png and doc/inl.png
make model-params  # the model's block runs at tt; writes model/housnap_tt.params for the logic bench
make flow        # the control through the stock OpenROAD flow into build/flow (part of make build)
make datasheet-runs    # aperture delay and settling of each cell at three corners; writes doc/settling.png
make datasheet-tables RUN_NAME="..."  # the datasheet's characteristics from the last signoff run
```

`make test` sizes the sign-off to the machine's cores (`make test CORES=4` sets another count): the macro's
configuration runs three simulations for every two cores, and the other configurations run one after another
beside it on a quarter of the cores, rounded up. The supply, linearity and agreement benches start two or
three simulations of their own.

`make capture` prints each converted cell's staircase input, held voltage, code and corrected voltage. The plots
doc/capture_tt.png and doc/readout_tt.png were written by scripts/capture.py in the capture and readout benches at tt, in the CI run of the results. A capture can
be read once: reading a cell shares its charge with the bus.

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus's ivlng, Icarus Verilog, Yosys with
read_slang, KLayout (the layout script runs headless with the kit's PCells), OpenROAD with OpenSTA (`openroad`,
`sta`) and OpenROAD-flow-scripts under `$FLOW_HOME`, and `signoff`, the sign-off command that judges the benches
against the locked limits. The PDK is found under `$PDK_ROOT` (ihp-sg13g2). `.ci/run` installs the Python and system packages that it uses and checks that the
others are present. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

## Drawn sample array

layout/sample_array.py draws the hold bank and the readout mux from the kit's PCells (doc/sample_array_layout.png,
from `make layout-png`). The eight cells sit at a 27.5 um pitch in one orientation, 355.3 x 48.2 um in all. Beyond
cells 0 and 7 a dummy hold capacitor with its top plate on the VSS plate gives each end cell the neighbours of cell
3, and beyond each dummy a column of 1.5 pF carries the rail charge, 3 pF in all, which holds down the joining
kick. The rail strap (Metal2 to Metal4) runs
along the switches and is fed from its pin at the middle, at most 1.7 ohm from the pin to the farthest switch by
the count in the script. The hold wires run on Metal3 under the hold capacitors' VSS plate, with VSS shields
between them, to the mux under cells 3 and 4, so no hold node meets a later cell's control wire, boosted gate or
boost capacitor. signoff/sample_array.toml judges the array on its own: the kit's DRC (main and extra rules),
LVS, extraction and the settling row at every corner on the extracted netlist. Its planted fault leaves out one of
the mux's substrate ties, which the kit's LU.b rule must find. signoff/housnap.toml simulates the same extracted
netlist in every bench, while the converter blocks stay schematics.


`scripts/rules.py GDS [CELL]` measures two of the kit's rules on a GDS of your choice, flattened from the named
cell (or the only top cell). It prints each violation with its rule, layer and place in um, then a count for each
rule, and exits non-zero on any violation and on a file or cell that it cannot read. The rule names and values are
those of the SG13G2 layout rules of the kit (sections 5.16, 5.17, 5.25 and 7.2), which the kit's KLayout deck
repeats.

| rule | layer | space or distance | applies beside or to |
| --- | --- | --- | --- |
| LU.b | N+ Activ outside NWell | at most 20 um from a substrate tie | every point of the N+ area |
| M1.e | Metal1 | at least 0.22 um | a line wider than 0.3 um, run above 1 um |
| M2.e to M5.e | Metal2 to Metal5 | at least 0.24 um | a line wider than 0.39 um, run above 1 um |
| M1.f, M2.f to M5.f | Metal1 to Metal5 | at least 0.6 um | a line wider than 10 um, run above 10 um |
| TM2.bR | TopMetal2 | at least 5 um | a line wider than 5 um, run above 50 um, outside IND |

The layers are derived as in the kit's deck. An N+ area is Activ (1/0) under neither pSD (14/0) nor nSD block
(7/21), and a substrate tie is Activ under pSD, both in pwell, which is everything outside NWell (31/0), PWell block
(46/21) and the rim of digisub (60/0). The metals are the drawing layers 8, 10, 30, 50, 67 and 134 (purpose 0). The
ties are grown by a polygon inside a 20 um circle, so LU.b errs on the strict side by at most 5 nm. The spacing is
measured without shielding. Note that the kit's deck shields, and in a run of its metal1 table on two 0.5 um Metal1
lines 0.21 um apart over 5 um it reported no M1.e error, which this check does report.

`scripts/coupling.py NETLIST` reads the extracted sample array and sums, for each hold node, the capacitance to the
other cells' track, track_b, select and sel_b wires, boosted gates, boost capacitor plates and hold nodes, and to the
rail. It prints each class in aF and as a held-value shift for its swing over the hold capacitance (1 pF plus the
extracted capacitance on the node).

| class | nets | swing | moves after cell k has sampled |
| --- | --- | --- | --- |
| control wires | trackj, track_bj | 3.3 V | for j > k |
| select wires | selj, sel_bj | 3.3 V | never |
| boosted gate, boost capacitor top plate | xbank_xcellj_xswitch_gate, _top | 3.9 V | for j > k |
| boost capacitor bottom plate | xbank_xcellj_xswitch_bottom | 1.3 V | for j > k |
| hold nodes | holdj | 1.3 V | for j > k |
| rail | rail, one net for all cells | 0.8 V | always, cell 7's sample too |

Each swing is taken in one direction, so the shifts are upper bounds. A later hold node is taken as joining from 0 V
after power-up and tracking to the top of the range, and the rail as moving over the whole 0.5 to 1.3 V range. For
every cell the script then adds up the shift from what moves after its sample, and prints `coupling_residue_mv`, what
remains at cell 3 after the straight line through cells 0 and 7 is taken off. The rail's and the hold nodes' own
shares of that residue follow as `rail_residue_mv` and `hold_residue_mv`. It fails on a missing file, subcircuit,
hold node or net (the rail included), and on a capacitor line that it cannot read.

## Real-number model

model/housnap_model.sv models each analog block by its own equations, and the control logic
(logic/housnap_control.sv) runs inside it unchanged. Cell k holds the rail as it is one aperture delay after the
falling edge of its phase, on its own line through 0.9 V plus a departure that all cells share:
held = 0.9 V + sampler_offset_k + sampler_gain_k (rail - 0.9 V) + departure(rail). The departure is interpolated from
a table over the rail and held at its end values beyond it. A held cell then keeps a share of every later move of
the rail (sampler_feedthrough_k), which the rail's steps in a burst reach through the cell's open switch and its
tracking neighbours. The cell adds kT/C noise from a fixed seed and droops until it is read. Selecting a cell shares
its charge with the bus, which starts from the reset level, and the cell keeps the shared level, so a capture can be
read once in the model too. The ramp falls from the reset level along a line whose slope is IREF times a constant,
plus its departure from that line, interpolated from a table over the ramp's range. The comparator rises when the
ramp falls below the bus plus its offset, after a delay. Offset and delay are tables over the bus level. Between
events the bus and the ramp are straight lines, so the comparator solves each crossing in time and the model needs
no time step. A sweep of 4200 conversions takes about 40 s in Icarus.

| module | instance | models |
| --- | --- | --- |
| housnap_hold_cell | analog.cell0 to cell7 | sampler, hold capacitor, droop, kT/C noise |
| housnap_bus | analog.mux | readout mux, bus charge sharing and drift, bus reset |
| housnap_ramp | analog.ramp_generator | ramp line, its departure table, ramp reset |
| housnap_comparator | analog.comparator | offset and delay over the bus level |
| housnap_analog_model | analog | the blocks wired as in analog/housnap_analog.spice, with its ports |
| housnap_model | top | the analog model and the control, with the macro's ports |

The model reads its parameters at time 0 from the file given by `+housnap_params=PATH` (`name = value` lines in SI
units, `#` comments). It has no values of its own: a run without the plusarg, a missing file, a parameter that the
file does not give, an unknown name, a value that is not a number, a name given twice, and a table that does not
hold exactly its count of entries all stop it. A testbench can call `expected_code_of(rail, cell)` of housnap_model,
the noiseless code of a level sampled by that cell and read at once (-1 for under, 256 for over), or
`expected_code(rail)` for cell 0, and hold each code to it within `code_tolerance` (1 code). The model refuses
parameters whose noise (4 sigma) and droop over a full readout would exceed that tolerance. The comparator output is
`analog.comp_out`.

| parameter | unit | meaning | block run |
| --- | --- | --- | --- |
| sampler_cells | count | 8, the count of each table below that has one entry for each cell | none |
| sampler_offset_K, sampler_gain_K | V, 1 | cell K's line: held value at 0.9 V less 0.9 V, and its slope | static bursts at 0.6 and 1.2 V |
| sampler_aperture_K | s | from the phase pin's falling edge to the instant that cell K holds | bursts on a slewing rail |
| sampler_feedthrough_K | 1 | share of the rail's later moves that cell K's held value keeps | bursts on a slewing rail |
| sampler_table_start, sampler_table_step, sampler_table_points, sampler_departure_N | V, V, count, V | departure of the held value from its line at each rail level | seventeen levels into cell 3 |
| sampler_noise | V rms | kT/C of a tracking cell | .noise |
| hold_droop, hold_droop_slope | V/s, 1/s | droop rate at 0.9 V and its change per volt | transient |
| bus_gain, bus_offset, bus_drift | 1, V, V/s | share of the held value on the bus from the reset level, offset, drift | transient |
| ramp_reset_drop | V | ramp below the reset level while in reset | transient |
| ramp_line_offset, ramp_slope_per_amp | V, V/s/A | the ramp's line at release against the reset level, and its slope | transient |
| ramp_table_step, ramp_table_points, ramp_departure_N | V, count, V | departure from the line every step of line voltage | transient |
| comparator_points, comparator_level_N | count, V | bus levels of the comparator tables | transient |
| comparator_offset_N, comparator_delay_N | V, s | static trip point and delay from the offset crossing | DC sweep, transient |
| vddh, vddl | V | supplies of the corner | none |

scripts/model_params.py takes the parameters at the corner that signoff gives the bench, with the trimmed IREF,
from eight short runs of the analog top that it writes beside each other in the bench's folder, three at a time:

| run | what it does | parameters |
| --- | --- | --- |
| transient | the bench drives the controls as the logic would: a burst of eight levels from 1.34 to 0.44 V, every cell read onto the bus, and full ramp runs on the cells at 1.28, 0.90 and 0.44 V, the last of which crosses below the window and so gives the ramp table over every code | droop, bus, ramp, comparator delay |
| static_low, static_high | a burst of all eight cells on a rail held at 0.6 V and at 1.2 V | each cell's offset and gain |
| rising, falling | a burst on a rail that slews at 45 mV/ns through 0.9 V, up and down | aperture delays, feedthrough |
| departure | cell 3 samples 0.5 to 1.3 V in seventeen steps of 50 mV, the other cells holding | departure table |
| comparator | a DC sweep of the comparator's trip point at bus levels of 0.5, 0.9 and 1.3 V | comparator offset |
| noise | the integrated .noise of a tracking cell | kT/C noise |

The four bursts are those of the aperture bench (scripts/aperture.py), on a largest time step of 2 ns instead of
20 ps, which moved the delays by 0.5 ps and the held values by 0.07 mV at tt in a seventh of the time. Each burst
is the first after power-up, so every joining cell starts from 0 V as in a capture. The aperture delays come from the
held values 1.2 ns after each phase edge, as the aperture bench takes them. Each cell's line and the feedthrough
come from its held value once the burst has ended, and the line is taken through the two static levels less the
departure there. The feedthrough is each cell's held value on the slewing rails, less its line at the level it
sampled, against the rail's move from that level to the burst's end. The sampler runs and the noise run depend on
neither IREF nor the reset level, so the benches of one sign-off share them at a corner. The script prints each
cell's offset, gain, aperture delay and feedthrough, the largest departure, and each cell's residue against the
transient's staircase burst, which no fit uses. It writes model.params.

`make model-params` runs these block runs at tt through benches/model.toml, as the linearity bench runs them (IREF
trimmed at 27 C, reset level 1.32 V), and copies the file to model/housnap_tt.params, whose first lines say so. The
logic bench reads that file.

The linearity bench trims IREF at 27 C as the capture bench does, runs the blocks at the corner, and sweeps the
model in steps of a sixteenth of an LSB from 4 LSB below the first code edge until the over flag has held for one
LSB. Each input is one burst and one readout of one cell through the control logic. The reset level stays at its
nominal 1.32 V, because centring the window moves every code edge alike, which the endpoint correction removes,
and the sweep runs past both flags wherever the window lies. The bench prints the first and last edges (under to 0
and 255 to over), the number of codes found, the LSB of the endpoint line, and the largest INL and DNL over all 256
codes, and writes transfer.csv and inl.csv in its folder. The sweep converts the cells in turn, so the INL also holds
the spread of the cells' lines.

The agreement bench trims as the capture bench does (IREF and the reset level), captures the staircase into cells
0, 3 and 7 in transistors, takes the model's parameters from its own block runs with the same IREF and reset level,
and runs the same staircase through the model. It compares fractional codes: the time from each ramp release to the
comparator's crossing, in clock counts. A crossing c counts after the release reads as the fractional code
254 + lead - c, which rounds down to the whole code when the crossing does not fall on a clock edge. The model bench
prints the time from the control's ramp_rst falling to the model comparator's first rise. Every capture deck
(decks.crossing_probe) passes the comparator's digital output through XSPICE gates only while the ramp is released
and the logic is busy, because the comparator also rises while the bus is reset, and bridges it back to the analog
node comp_probe. Its K-th rise (`.meas ... rise=K`) then pairs with the K-th fall of ramp_rst_pin. The bench takes
off the input bridge's and the gate's delays of 10 ps each, and fails unless each crossing lies after its release
and before the next, with its cell's code between them. The bridge passes the comparator at the first time step past
its threshold, which lagged the analog crossing by a further 0.23 to 0.34 ns at tt (0.02 to 0.03 counts, from a copy
of the agreement deck with `.meas` on comp_out itself). The bench prints each cell's whole and fractional codes from
both, and each cell's corrected error after two-point correction through cells 0 and 7 on fractional codes.
code_diff_lsb, the largest difference of the fractional codes, is the row's figure, and whole_code_diff_lsb the
difference of the whole codes.

These figures were printed by `signoff sim signoff/housnap.toml linearity --corner CORNER -j 1` at each corner and
`signoff sim signoff/housnap.toml agreement --corner tt -j 1`, one bench at one corner at a time, on the extracted
array with the converter as schematics, on commit cdf446c, with the control that ends each conversion at its code
and the trim from codes. The CI run of commit ed3808e, with one quadratic for all cells and whole codes, read 0.113,
0.118 and 0.338 LSB of INL and 0 LSB of agreement.

| row | limit | figure | corner | source |
| --- | --- | --- | --- | --- |
| linearity | at most 1 LSB | 0.169, 0.196, 0.479 LSB (DNL 0.126, 0.134, 0.107) | tt, slow_cold, fast_hot | model, from block runs on the extracted array and schematic converter |
| model agreement | at most 1 LSB | 0.081 LSB: cells 0, 3 and 7 read 249.82, 145.61 and 6.637 in transistors and 249.90, 145.63 and 6.709 in the model | tt | model against extracted array |

Both whole codes are 249, 145 and 6, and cell 3's corrected error on fractional codes is 0.017 LSB in transistors
and -0.041 LSB in the model. The block runs gave these sampler parameters, from runs before the control's change (the
tt figures read the same after it in `make model-params`):

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| offsets, cells 0 to 7 (mV) | -15.375 to -16.043 | -15.495 to -16.007 | -13.640 to -14.344 |
| gains, cells 0 to 7 | 0.97737 to 0.97831 | 0.98081 to 0.98167 | 0.97181 to 0.97260 |
| aperture delay, cells 0 to 5, 6, 7 (ps) | 432.6 to 434.6, 454.8, 475.3 | 578.3 to 580.2, 602.5, 625.7 | 401.4 to 404.1, 423.6, 442.1 |
| feedthrough of later rail moves (%) | 0.164 to 0.213 | 0.142 to 0.187 | 0.187 to 0.290 |
| largest departure, cell 3 (mV) | 0.348 | 0.223 | 0.786 |
| largest residue against the staircase burst (mV), cell 7 at 0.44 V | 0.689 | 0.412 | 1.053 |

The staircase burst's residue is largest on cell 7, whose 0.44 V lies below the departure table, and on the other
cells it is 0.005 to 0.40 mV.

The plots doc/transfer.png and doc/inl.png come from `make model-plots` on commit b8f2574 and were not made again
for these runs.

The planted fault tests/faults/ramp_cascode_short.patch ties the ramp sink's drain to the ramp, past its cascode.
With it the model's INL reads 0.78 and 0.23 LSB at tt and fast_hot (`signoff sim signoff/housnap.toml linearity -j 1`
on a copy of commit cecaaaf with the fault's patch) and 0.82 LSB at slow_cold (the same on a copy of commit 5bd0346,
whose block transient holds its step to 0.5 ns), and read 0.465, 0.806 and
0.734 LSB with one quadratic for all cells in the faults check of the CI run of commit ed3808e. The linearity row
does not catch the fault, and it stands on the pending list as one that its row misses. The sink is 4 um long, and
even without its cascode its output resistance keeps the ramp within 2.5 mV of a line at every corner, which is
under 1 LSB. The same patch planted against the ramp bench's own row, ramp_linearity (fault
ramp_cascode_short_ramp), reads 2.53 mV at tt against 0.5 mV.

## Ports

| port | direction | domain | function |
| --- | --- | --- | --- |
| rail | input | analog | monitored rail, 0.5 to 1.3 V |
| vddh, vss | supply | 3.3 V | analog supply and ground |
| vddl | supply | 1.2 V | logic and level-shifter inputs |
| iref | input | analog | about 5 uA sunk by the macro; sets the LSB and the comparator bias, trimmed in production |
| vrst | input | analog | ramp and bus reset level, 1.32 V |
| phase[7:0] | input | 1.2 V | track phases, high to track; each cell holds from its falling edge |
| phase_b[7:0] | input | 1.2 V | complement of phase[k], from an inverter on the node whose buffer drives phase[k] |
| clk, rst_n | input | 1.2 V | 100 MHz conversion clock, active-low reset |
| start, cell_mask[7:0] | input | 1.2 V | a rising edge of start begins a readout of the masked cells |
| code[7:0], code_cell[2:0], code_valid | output | 1.2 V | each code with its cell, valid for one clock |
| busy, over, under | output | 1.2 V | readout under way; input above (code 255) or below (code 0) the window |
| bank_cell[2:0] | input | 1.2 V | cell whose stored code the bank outputs show |
| bank_code[7:0], bank_over, bank_under, bank_valid | output | 1.2 V | stored code and flags of that cell; valid once it is converted since the last start |

## Timing

Phase k is high for 5.5 ns and falls 2 ns after phase k - 1, so at the pins phase k + 3 rises 0.5 ns after phase k
has fallen. Cell k holds the rail as it was one aperture delay after the falling edge of phase[k] at the pin: 442 ps
at tt, 589 ps at slow_cold and 410 ps at fast_hot on average, with a spread of 40 to 46 ps over the eight cells
(doc/datasheet.md, from `make datasheet-runs` on the extracted array, commit 4ccbfed). Most of it is the level
shifter, whose out_b rises only after its out has fallen, so that no cell opens before its own track phase has
ended. The rail level is that of a source behind 20 ohm, and phase[k] and phase_b[k] are driven by sg13g2_buf_1 and
sg13g2_inv_1 from one node fed through 50 ohm. The rail pin lags that source by the source impedance times the
rail's capacitance (the macro's own 3 pF and the tracking cells), so against the rail pin the delay is longer by
that lag, at least 60 ps behind 20 ohm. Other drivers of phase[k] and phase_b[k] move the delay too.

After the burst, a rising edge of `start` begins a readout of the masked cells in cell order. A start edge while
`busy` is ignored, and a start that is still high when the readout ends begins nothing. A start edge with an empty
mask begins nothing and clears every valid bit of the code bank, so `bank_valid` means that the cell was converted
since the last start.

| clock cycles of one cell | ramp reset | bus reset | select | counter |
| --- | --- | --- | --- | --- |
| 0 to 1 | on | on | off | held |
| 2 | on | off | off | held |
| 3 to 5 | on | off | on | held |
| 6 to the end | off | off | on | counts from 0 |

The count latched at the first synchronised comparator edge carries a lead K of 19 counts (the sampler's pedestal
below VRST, the synchroniser and the comparator delay). The code is 255 - (count - K), so every code is reachable.
The conversion ends two cycles after the count is latched, or at count 256 + K (cycle 281) when the comparator never
trips, and the code is reported as the next cell begins. A cell that latches count n therefore takes 9 + n cycles,
at most 282. A mid-range code takes about 1.6 us, and a readout of eight cells that all read under, the longest,
takes 22.56 us. The comparator has three cycles from the select to the ramp release, and its output is first counted
two cycles after the select. Its recovery from the crossed state (the project's row comparator_recovery, 5.1 ns at
worst) fits in those two cycles.

`rst_n` clears every register at once and is released through two flops, so the control leaves reset at the second
rising clock edge after `rst_n` rises. A release between clock edges leaves no output unknown. A start that is high
as the control leaves reset counts only after it has been low at a clock edge.

Production test trims two pins at 27 C from codes alone, in two captures with the logic in the loop. The first runs
at an IREF of 5 uA and VRST at 1.32 V with 1.28 V on cell 0 and 0.62 V on cell 7, and IREF is scaled by 3.125 mV over
the volts per code between the two codes. The lower level is kept at 0.62 V because at 5 uA the codes span least at
ss with cap wcs, where the window reaches down to only about 0.60 V. The second capture runs at the trimmed IREF with
1.28 V and 0.52 V on the same cells, and VRST then centres the code window on 0.9 V. The lead of 19 counts puts the
untrimmed window low, so the trim only raises VRST above 1.32 V, which keeps the comparator's 20 mV of recovery above
the highest input. Every command bench finds both trims as production test would and prints them (iref_trim_ua,
vrst_trim_v). The linearity bench takes the first capture's IREF alone. Both trim captures depend only on the
corner's devices and the supplies, so within one sign-off the benches that trim at the same corner and supplies share
them, and so do the capture, agreement and supply benches at tt, whose captures at 27 C and 3.3 V are the same deck:
scripts/spice.py keeps the log of each trim capture and capture under a digest of the deck and of every file that
ngspice reads for it (netlists, models, the compiled logic, the start-up file), and a later run with the same digest
takes that log and writes `reused NAME: the same deck, with the same files, ran in FOLDER` in its command log.

## Logic bench

The control logic is checked in Icarus by two benches, which the `logic` bench of signoff/housnap.toml compiles and
runs through `python3 -m scripts.logic_bench`. Run them alone with `signoff sim signoff/housnap.toml logic --corner tt`.

tests/logic/housnap_tb.sv drives the real-number model, with the control inside it, from a fixed seed. Each readout
follows a fresh capture of eight rail levels 2 ns apart. The script gives the model the parameters of
model/housnap_tt.params (`make model-params`) through `+housnap_params`, and fails when the file is missing.

| readouts | inputs |
| --- | --- |
| 1 | both ends of the model's code window, 20 mV beyond each end, and 1.40 V and 0.40 V, all eight cells |
| 1 | four levels just inside each end of the window, all eight cells, then a start with an empty mask |
| 1 | random levels and four cells, with start held high from the start edge until 20 cycles after the end, then a start with an empty mask |
| 1 | eight levels below the window, the longest readout, whose time is printed |
| 10 | random levels inside the window and random cell masks, with a start while busy in every other readout |
| 2 | a reset at a random cycle of a full readout, then a fresh capture and a full readout |

Every code is checked twice. It must lie within the model's `code_tolerance` of `expected_code` for its level, with
over read as 256 and under as -1, and a level 20 mV beyond the window must carry its flag. It must also equal the
code that the comparator output gives. The bench counts clock edges from the ramp release to the first edge at which
`analog.comp_out` is high, adds the synchroniser's two cycles and the lead, and compares. Both neighbouring counts are
accepted only where the comparator changed in the same time step as a clock edge, and the bench prints how often
that happened. The length of each conversion in cycles, from the edge that begins it to the edge that ends it, must
be 9 plus that count, or 282 for a cell that reads under. After each readout the code bank is read by cell. A cell
outside the mask must read invalid, and a cell inside it must hold the reported code and flags. A start held high
past the end must begin nothing and leave the bank as it was, and a start with an empty mask must leave busy low and
the switches in reset and clear every valid bit. A reset in mid-readout must drop busy and the selects, close both
resets and clear every valid bit at once. Every reset is released 3.7 ns after a falling clock edge, and no output
may be unknown as it is released or at the five rising edges after it. A start that is high at the third of those
edges must be ignored, because the control is still in reset at the second. A missing code, a code for a cell that
is not due, and a readout that does not end in time count as failures. The readout of eight cells below the window
must take exactly 8 x 282 cycles, and the bench prints its time (`readout of eight cells under: 22.560 us, 2256
cycles`). Each failure is printed on its own line, and the bench closes with the count.

tests/logic/reset_tb.sv runs the control alone for 20,000 cycles of random inputs, with a second reset halfway, and
counts every output bit that is X or Z as reset is released and at every clock edge after it.

The script prints `failures` and `reset_unknowns`. It exits non-zero when a compile or a run fails, when the
simulator reports an error, and when a closing line is missing, garbled or at odds with the failures listed above
it. The planted fault tests/faults/counter_wrong_edge.patch clocks the synchroniser on the falling edge, so a
crossing in the first half of a cycle reads one code high. That is within the model's tolerance, and only the
comparator-edge check catches it.

## Routed control

`make flow` (part of `make build`) takes logic/housnap_control.sv through the kit's stock OpenROAD-flow-scripts on
ihp-sg13g2 with flow/run.sh and flow/config.mk, from synthesis to the routed and filled block in build/flow. The flow
repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) stdcell corners, and flow/constraint.sdc
derates every cell and wire by 5 % either way on the 10 ns clock. The clock of every register that loads only once a
conversion or once a readout (the code bank, the result, the latched count and the cell sequence) is gated through
the kit's integrated clock gate sg13g2_lgcp_1. logic/housnap_clock_gate.sv is the same gate in behavioural form for
Icarus and d_cosim, and flow/clock_gate.v puts the kit's cell in its place for the flow.

The `flow` bench of signoff/housnap.toml (`python3 -m scripts.flow`) reads the routed netlist with its extracted
parasitics into OpenSTA once for each corner with that corner's Liberty alone, and prints the worst setup or hold
slack of each (`slack_slow_ns`, `slack_fast_ns`), the routing and antenna violations (`violations`), the cells of
the routed netlist and their area, and the die. It first runs `make flow` under a lock (scripts/flow.py, built), as
the power bench does, so that the flow runs beside the macro's simulations within the sign-off and make finds it
done for the second of the two; the flow's output goes to build/flow.make.log. Inside the sign-off the flow runs
on one core, since `nproc` follows the OMP_NUM_THREADS=1 that signoff sets for each bench; in the CI run of commit
e334102 it gave the same slacks (0.2673 and 0.1036 ns), 773 cells and 272.86 x 130.15 um die as the eight-core flow
behind doc/datasheet.md. It exits non-zero when the flow fails, when the routed run is missing or older than its
sources after it, when a report is missing or cannot be read, and on any warning or error of the timer.

The power bench takes the logic's share from the same routed netlist. Yosys rebuilds it from the kit's Liberty
functions for Icarus, benches/logic_activity.sv converts one cell through it, and OpenSTA weighs every net's toggles
with the extracted loads against the typical Liberty. This is an estimate: the Liberty's internal power tables stand
in for the transistors.

## How the sign-off is checked here

The configuration signoff/housnap.toml is of kind "models", as the locked limits set. That kind does not check by
itself that the corners are there, that the blocks are transistors, or that a script's figure comes from a
simulation, so the project checks these:

- The corners are the locked ones, and every row without its own corners runs at tt, slow_cold and fast_hot.
- `tests/test_netlists.py` reads every file under analog/ and fails on any element that is not an hv MOS, cap_cmim
  or cparasitic of the kit or one of the project's own subcircuits, on m= on an own subcircuit, and on junction areas
  set by hand.
- `make test` runs the own rule check (`make rules`) on the drawn sample array before `signoff run`.
- The command benches (capture, readout, supply, power, stress, window) build their decks from `$SIGNOFF_HEADER` and
  `$SIGNOFF_NETLIST`, run ngspice, and exit non-zero on any ngspice error, on a failed measure and on a missing or
  unreadable code. Their figures are parsed from the simulation logs by `scripts/measure.py`, which has its own tests.
  The stress bench finds its devices and their nets in the deck that it simulates, the netlist from signoff and the
  levels above it, so it covers an extracted sample array too. It fails if it does not find one sample array and
  eighteen level shifters, and on an instance it does not know inside them, a node it did not save, or a readout
  that never reached the ramp release. `scripts/device_stress.py` holds its measurement and has its own tests.

## Documents

- doc/error_budget.rst: the error budget with the figures measured at typical.
- doc/design_review.rst: the review of the plan and the runs that cover each case.
- doc/failures.rst: design failures met, with their causes and fixes.
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges.
