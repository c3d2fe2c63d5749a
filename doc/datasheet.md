# housnap datasheet

housnap captures a supply droop as it happens. You place it beside an output rail of a power-management chip, and
during a load transient it takes eight samples of the rail, 2 ns apart, into eight bootstrapped hold cells. It then
converts the held samples one at a time to 8-bit codes with a single-slope converter, so you can read the shape of
the droop after the event at your own pace. The input range is 0.5 to 1.3 V with an LSB of 3.125 mV. The codes are
mapped to volts by a straight line through the lowest and highest cells of the same capture (two-point correction),
which removes the offsets and gain errors of the whole chain.

The analog core runs from 3.0 to 3.6 V on sg13_hv devices of IHP SG13G2, from -40 to 125 C. The control logic runs
from 1.2 V on sg13g2_stdcell.

## Block diagram

```
            phase[7:0]        sel[7:0], bus_rst               ramp_rst
                |                    |                           |
         [level shifters]     [level shifters]            [level shifter]
                |                    |                           |
 rail --------> [8 bootstrapped switches + 1 pF cells] --> [readout mux] --> bus --+
                                                             vrst --+            |
                                                                                 v
 iref --> [ramp generator: cascoded sink, 8 pF, reset to vrst] --> ramp --> [comparator] --> comp
                                                                                 |
 clk, rst_n, start, cell_mask --> [control: synchroniser, sequencer, counter, code bank] <--+
                                        |
                                        +--> code[7:0], code_cell, code_valid, busy, over, under
                                        +--> bank_code[7:0], bank_over, bank_under, bank_valid (by bank_cell)
```

Each cell is an hv NMOS switch whose gate is bootstrapped to VDDH above the rail while it tracks, with a 1 pF MIM
hold capacitor. A transmission-gate mux connects one cell at a time to the comparator bus, which is first reset to
VRST. The ramp capacitor is also reset to VRST and then discharged by a cascoded current sink mirrored from IREF. The
comparator flips when the ramp falls below the bus, and the control counts 100 MHz clocks until it does.

## Pins

| pin | direction | domain | function |
| --- | --- | --- | --- |
| rail | input | analog | monitored rail, 0.5 to 1.3 V |
| vddh, vss | supply | 3.3 V | analog supply (3.0 to 3.6 V) and ground |
| vddl | supply | 1.2 V | logic supply and the level shifters' inputs |
| iref | input | analog | bias current sunk by the macro, about 5 uA, trimmed in production |
| vrst | input | analog | ramp and bus reset level, 1.32 V before trim |
| phase[7:0] | input | 1.2 V | track phases, high to track; cell k samples on the falling edge of phase[k] |
| phase_b[7:0] | input | 1.2 V | complement of phase[k] for cell k's level shifter, driven by an inverter from the node whose buffer drives phase[k] (sg13g2_inv_1 beside sg13g2_buf_1, as the aperture delays were measured) |
| clk | input | 1.2 V | 100 MHz conversion clock |
| rst_n | input | 1.2 V | active-low reset, asserted at once and released at the second rising clock edge |
| start | input | 1.2 V | its rising edge starts a readout of the cells set in cell_mask; ignored while busy |
| cell_mask[7:0] | input | 1.2 V | cells to convert, sampled at the start edge |
| code[7:0], code_cell[2:0] | output | 1.2 V | each code with its cell, valid while code_valid is high |
| code_valid | output | 1.2 V | high for one clock when a code is ready |
| over, under | output | 1.2 V | flags of the code on code[7:0] (see Flags) |
| busy | output | 1.2 V | high from start until the last masked cell is converted |
| bank_cell[2:0] | input | 1.2 V | cell whose stored code appears on the bank outputs |
| bank_code[7:0], bank_over, bank_under | output | 1.2 V | stored code and flags of cell bank_cell |
| bank_valid | output | 1.2 V | cell bank_cell was converted since the last start |

The bank outputs are combinational reads of registers. Every start edge that is not ignored clears every bank_valid
bit, with an empty cell_mask too, and each cell's bit is set when its code is stored, so bank_valid means that the
cell was converted since the last start. A reset clears the whole bank.

## Operation

### Burst

Before a burst every cell holds, which charges its bootstrap capacitor. Raise the eight phases in turn, each for 5.5
ns, with their falling edges 2 ns apart. Up to three cells then track at once, and phase[k + 3] rises 0.5 ns after
phase[k] has fallen. Cell k holds the rail as it was at the falling edge of phase[k] plus the aperture delay
below.

```
phase[0]  __/‾‾‾‾‾‾‾‾‾‾‾\_________________________
phase[1]  ______/‾‾‾‾‾‾‾‾‾‾‾\_____________________
phase[2]  __________/‾‾‾‾‾‾‾‾‾‾‾\_________________
            ...
                   ^ cell 0   ^ cell 1   ^ cell 2  ...   samples 2 ns apart
```

### Aperture delay

The aperture delay is the time from the falling edge of phase[k] at the macro's pin (50 % of VDDL) to the instant
whose rail level cell k holds, where the rail level is that of a source behind 20 ohm, and phase[k] and phase_b[k]
are driven by sg13g2_buf_1 and sg13g2_inv_1 from one node fed through 50 ohm. The rail pin lags that source by the
source impedance times the rail's capacitance (the macro's own 3 pF and the tracking cells), so against the rail pin
the delay is longer by that lag, at least 60 ps behind 20 ohm. Other drivers of phase[k] and phase_b[k] move the
delay too. The delay counts the level shifter, the fall of the bootstrapped gate, and the lag of the tracking cell
behind a moving rail. You align the samples to a load event by it: with the rail slewing at 45 mV/ns, 10 ps of
misalignment is 0.45 mV.

| corner | mean | spread over the eight cells | cell 0 | cell 3 | cell 7 |
| --- | --- | --- | --- | --- | --- |
| tt | 442 ps | 42 ps | 434 ps | 433 ps | 475 ps |
| slow_cold | 589 ps | 46 ps | 581 ps | 580 ps | 626 ps |
| fast_hot | 410 ps | 40 ps | 404 ps | 402 ps | 441 ps |

These come from the extracted sample array with the level shifters and stdcell drivers as schematics, from
`make datasheet-runs` (scripts/aperture.py) on commit 4ccbfed. Each cell's delay is found from its held values on
a rail that rises and one that falls at 45 mV/ns through the burst, mapped back to a rail level by the cell's gain
and offset from two static runs at 0.6 and 1.2 V. Each value is read 1.2 ns after its own phase edge, before the
rail's and the neighbour's later moves couple into it. Cells 0 to 5 agree within 4 ps, and cells 6 and 7, the last
of the burst, lag them by about 20 and 40 ps. Most of the delay is the level shifter: its out_b, which turns the cell
off, rises only after its out has fallen, so no cell opens before its own track phase has ended.

The switch takes a few hundred picoseconds more to turn fully off, and a fast rail move in that time still reaches
the held value in part. At ss and 27 C a 760 mV fall 0.55 ns after the sampling instant moved the held value by about
13 mV more than the same fall 0.3 ns later, as the bus gain that an earlier trim run of the window bench read at ss implies
(0.9413 against 0.9582 over a 760 mV span). A rail that slews steadily is covered by the delays above, which are measured on a slewing rail.

### Conversion

After the burst, raise start with cell_mask set. The readout begins at the rising clock edge at which start is
first seen high, and the control converts the masked cells in cell order. Start must be low at a clock edge before it
can start another readout.

| clock cycles of one cell | ramp reset | bus reset | select | counter |
| --- | --- | --- | --- | --- |
| 0 to 1 | on | on | off | held |
| 2 | on | off | off | held |
| 3 to 5 | on | off | on | held, the comparator settles |
| 6 to the end | off | off | on | counts from the ramp release |

The count latched at the first synchronised comparator edge includes a lead of 19 counts (the sampler's pedestal
below VRST, the two synchroniser cycles and the comparator delay). The code is 255 - (count - 19), so that every code
from 0 to 255 is reachable. The conversion ends two cycles after the count is latched, so a cell that latches count n
takes 9 + n cycles. A cell whose comparator never trips ends at count 275 and takes 282 cycles. The code appears on
code[7:0] with code_cell and a one-cycle code_valid as the next cell begins, and stays in the bank.

| conversion | cycles | time at 100 MHz |
| --- | --- | --- |
| over | 9 to 27 | 0.09 to 0.27 us |
| code 255 | 28 | 0.28 us |
| code 128 | 155 | 1.55 us |
| code 0 or under | 282 | 2.82 us |
| eight cells, all under | 2256 | 22.56 us |
| eight cells of the capture staircase, 1.28 to 0.52 V | about 1243 | 12.43 us |

The readout time of eight cells at code 0 or under is the longest that a readout can take, from the logic bench
(model and control in Icarus). The staircase's readout time is the time from busy rising to busy falling in the
readout bench at tt (extracted sample array, schematic converter), run with `signoff sim signoff/housnap.toml readout
--corner tt` on the commit that added this row. The specification gives 2.56 us a conversion and about 21 us a full
readout. A readout of eight cells takes longer than 21 us only when their codes average below 21.

After reset the control waits two clock edges before it leaves reset. A start that is high then counts only after it
has been low at a clock edge.

## Electrical characteristics

Figures are over the three corners of the sign-off: tt (typical, 27 C, VDDH 3.3 V, VDDL 1.2 V), slow_cold (ss,
-40 C, 3.0 V, 1.08 V, resistors and capacitors wcs) and fast_hot (ff, 125 C, 3.6 V, 1.32 V, bcs). Errors after
two-point correction are in the nominal LSB of 3.125 mV. The source says whether the figure comes from the
real-number model, from schematics or from the extracted sample array (the converter blocks are schematics in every
run). Min and Max run over the three corners, or over the five fixed-seed mismatch samples at tt, and Typ is the
figure at tt. The limits are those of the specification and of the project's error budget.

<!-- characteristics begin -->
<!-- written by scripts/datasheet_tables.py from the CI run (.ci/run) on a clean clone of commit ed3808e. The two settling rows' names were set by hand to those of its ROWS since, with their figures unchanged. -->

| Parameter | Min | Typ | Max | Unit | Limit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Settling error, rail source stepped 1.1 to 1.3 V 1.5 ns before the sampling instant found against that source | 0.096 | 0.136 | 0.197 | mV | at most 1 | extracted |
| Settling error, the same step 1 ns before the same instant | 0.494 | 0.494 | 0.552 | mV | at most 0.5 | extracted |
| Held value against its best-fit line, 0.5 to 1.3 V | 0.197 | 0.368 | 0.859 | mV | at most 1.5 | extracted |
| Held value drift over 25 us, fast_hot only | 0.361 |  | 0.361 | mV | at most 3 | extracted |
| Move of a sample as the next cell joins | 0.296 | 0.364 | 0.389 | mV | at most 0.7 | extracted |
| Cell-to-cell error, five mismatch samples at tt | 0.00399 |  | 0.149 | mV | at most 0.2 | extracted |
| Tracking cell noise against kT/C (.noise estimate) | 0.955 | 1 | 1.05 |  | at least 0.9, at most 1.1 | schematic |
| Ramp departure from its line | 0.0898 | 0.122 | 0.174 | mV | at most 0.5 | schematic |
| Bus value move, VDDH 3.0 to 3.6 V | 0.196 | 0.309 | 0.509 | mV | at least -1, at most 1 | schematic |
| Comparator recovery at reset | 5.02 | 5.02 | 5.11 | ns | at most 20 | schematic |
| Corrected error of the middle cell | 0 | 0.427 | 0.721 | LSB | at most 2 | extracted array, schematic converter |
| Corrected error, five mismatch samples at tt | 0.143 |  | 0.57 | LSB | at most 2 | extracted array, schematic converter |
| Corrected error of six cells, full readout, tt only | 0.57 | 0.57 | 0.57 | LSB | at most 2 | extracted array, schematic converter |
| Corrected code move, VDDH 3.0 to 3.6 V, tt at -40, 27, 125 C | 0 | 0 | 0 | LSB | at most 2 | extracted array, schematic converter |
| INL after endpoint correction, all 256 codes | 0.113 | 0.113 | 0.338 | LSB | at most 1 | model |
| Model against transistor codes, tt only | 0 | 0 | 0 | LSB | at most 1 | model and transistors |
| Power while converting, tt only (logic part an estimate) | 312 | 312 | 312 | uW | at most 700 | extracted array, routed logic |

<!-- characteristics end -->

## Trim

Production test trims two pins at 27 C from codes alone, and every bench of the sign-off finds the same trims as
production test would. Two captures convert cells 0 and 7 through the logic, with these levels on the rail:

| step | IREF | VRST | cell 0 | cell 7 | trim |
| --- | --- | --- | --- | --- | --- |
| 1 | 5 uA | 1.32 V | 1.28 V | 0.62 V | IREF is scaled by 3.125 mV over the volts per code between the two codes |
| 2 | trimmed | 1.32 V | 1.28 V | 0.52 V | VRST is raised by the distance from the code window's centre to 0.9 V |

At 5 uA the codes span least at ss with cap wcs, where code 0 lies near 0.60 V, so the first step keeps its lower
level at 0.62 V. The lead of 19 counts puts the untrimmed window low, so the trim only raises VRST, and never below
1.32 V, which keeps 20 mV above the highest input for the comparator to recover.

Each bench trims at 27 C on its own corner's process and supplies, and then runs at the corner's temperature. The
untrimmed window is the code window of step 2, at IREF trimmed and VRST at 1.32 V. The window at the corner comes
from the window bench, which converts 1.295 V and 0.505 V on cells 0 and 7 after both trims.

| corner | codes of step 1 | trimmed IREF | untrimmed window | trimmed VRST | codes at the corner | window at the corner |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 250, 34 | 5.114 uA | 0.4965 to 1.2972 V | 1.3231 V | 254, 1 | 0.5003 to 1.2997 V |
| slow_cold | 247, 8 | 5.658 uA | 0.4965 to 1.2972 V | 1.3231 V | 255, 0 | 0.5035 to 1.2966 V |
| fast_hot | 253, 60 | 4.569 uA | 0.4966 to 1.2940 V | 1.3247 V | 253, 3 | 0.4939 to 1.3029 V |

These figures were printed by the window bench (extracted sample array, schematic converter) in `signoff sim` at
each corner on commit 8b47884. Every window in the table is the line through two codes, so each of its ends is known
to about one code. The model gives them more finely. At slow_cold the linearity bench (model from block runs at the
corner, IREF trimmed, VRST at 1.32 V) puts the edges into code 0 and out of code 255 at 0.4993 V and 1.2937 V, so
with VRST trimmed 3.1 mV higher the window is 794 mV wide, and 0.505 V and 1.295 V lie about 2.5 mV and 1.8 mV
inside its ends.

The codes also quantize the trim. The levels of step 1 lie 193 to 239 codes apart, so the trimmed span can be off by
up to 0.5 % (4 mV of 800 mV), and the centre by up to half a code. This is why step 1 spreads its levels as far as
the untrimmed window allows. At 5 uA cell 0 reads 253 at fast_hot and cell 7 reads 8 at slow_cold, so a part whose
ramp lies a few percent beyond these corners reads a flag in step 1 and must be trimmed again from another IREF.

## Power and area

| supply | typical | source |
| --- | --- | --- |
| VDDH, 3.3 V | 125.0 uW | extracted array, schematic converter |
| VDDL, level shifters and stdcell drivers of the analog pins | 0.12 uW | schematic |
| VDDL, control logic (estimate) | 205.8 uW | routed netlist, OpenSTA |
| total while converting | 330.9 uW | |

The figures are averaged over one conversion of cell 3 at tt, from busy rising to busy falling (1.38 us at code 145),
by the power bench (`signoff sim signoff/housnap.toml power --corner tt` on commit 99f8bee). Each supply's energy is
integrated on a probe node and read as busy rises and falls. The logic's share is an estimate: a gate-level run of
the routed netlist through one conversion (1.57 us, the comparator crossing 147 counts after the release) gives
every net's toggles, and OpenSTA weighs them with the extracted wire loads against the kit's typical Liberty. A
conversion ends at its code, so a shorter conversion takes less energy at about the same analog power. The IREF and VRST pins draw another 17.0 uW from the bench's sources, which are not counted.

The drawn core is the sample array (eight hold cells with their bootstrapped switches, the readout mux and the end
dummies and the rail charge): 355.3 x 48.2 um, 17,127 um2 (`make layout` on commit 3835b84). The routed control is a die of 276.1 x 131.5 um with 782 cells of 14,100 um2,
which can sit along the array's long edge (flow bench, `signoff sim signoff/housnap.toml flow --corner tt` on commit
26bb7bc). The ramp generator, the comparator and the level shifters are schematics only, and their area is
not included.

## Correcting codes

Put two known levels on the rail during the burst for the first and last cells, or use the levels that your system
knows at those instants, and convert them with the rest. With codes c_low and c_high for levels v_low and v_high, the
rail level of a cell that read code c is

    v = v_low + (c - c_low) * (v_high - v_low) / (c_high - c_low)

Take the two correction cells from the same capture as the cells that you correct, because the line moves with
temperature, supply and the trim. The correction cells must read without a flag. The capture bench uses cells 0 and
7 at 1.28 and 0.52 V and checks cell 3.

## Flags

| flag | code | meaning |
| --- | --- | --- |
| over | 255 | the comparator had flipped before the lead had passed, so the held level lies beyond the upper end of the code window |
| under | 0 | the comparator never flipped, so the held level lies beyond the lower end of the code window |

A flag means that the held level lies beyond that end of the code window. For a rail inside 0.5 to 1.3 V the
flagged code is the window's end code, read like any other, and the level lies between the window's end at the
corner (Trim table) and the end of the range. Code 255 or 0 without a flag is an ordinary code at the end of the
window. For a rail beyond 0.5 to 1.3 V a flagged code only bounds the level.

## Limits of use

- A capture can be read once. Reading a cell shares its charge with the bus, which was reset to VRST, so a second
  read of the same cell gives another code. Capture again before you read again.
- A start edge is ignored while busy, and a start held high past the end of a readout starts nothing. To read other
  cells of the same capture, set them all in cell_mask at the first start.
- A reset during a readout stops it: busy falls, the switches return to their reset state and every bank_valid bit
  clears. The capture is lost.
- The held values droop slowly. Over a 25 us readout at 125 C a held value moves by 0.36 mV (droop bench, extracted
  array, fast_hot, the CI run on a clean clone of commit 4f0d326), so read the cells soon after the burst.
- The rail must stay within 0.5 to 1.3 V while any cell tracks. The code window's ends at each corner are given
  under Trim. At slow_cold both ends lie inside 0.5 to 1.3 V, by 3.5 and 3.4 mV, so a rail at 0.5 V or 1.3 V reads a
  flag there. At tt both ends lie within 0.3 mV inside the range, so a rail at 1.3 V or 0.5 V may read a flag. Read
  such a flagged code as its end code (see Flags). At fast_hot the window reaches beyond both ends of the range.
- The macro puts 3 pF of its own on the rail pin, beside the array, and each cell joining a burst draws its hold
  and boost charge from the rail. The 3 pF holds the move that a joining cell makes in a neighbour's sample under
  0.7 mV; a rail whose source impedance is above the bench's 20 ohm settles more slowly than the settling figures
  above.

## Curves

| plot | what it shows | source |
| --- | --- | --- |
| transfer.png | code against rail level at the three corners | model, `make model-plots` |
| inl.png | INL after endpoint correction at the three corners | model, `make model-plots` |
| capture_tt.png | a captured staircase with its corrected codes, cells 0, 3 and 7 | extracted array, the CI run on a clean clone of commit 4f0d326 |
| readout_tt.png | the same staircase with all eight cells read | extracted array, the CI run on a clean clone of commit 4f0d326 |
| settling.png | the held node of cell 3 after a rail step from 1.1 to 1.3 V at the source, 1.5 ns before the falling edge of phase[3] at its source, about 2 ns before its sampling instant | extracted array, `make datasheet-runs` on commit 4ccbfed |
| sample_array_layout.png | the drawn sample array, 355.3 x 48.2 um | `make layout-png` on commit 3835b84 |

![transfer](transfer.png)
![INL](inl.png)
![capture](capture_tt.png)
![settling](settling.png)
![layout](sample_array_layout.png)
