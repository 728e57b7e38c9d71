Architecture
============

Drawing and template
--------------------

Cells are PDKMaster shapes on c4m-pdk-sky130's masks, placed by our own code
(itsel/layout/draw.py) with rule values read from the kit's PDKMaster technology.
c4m-flexcell's ActiveColumnsCell compactor is not used, for three reasons:

- It sizes a device only to the canvas minimum or to the most that its column holds, so
  the kit-convention widths (nfet 1.3 um, pfet 2.0 um) cannot be set.
- Its routing knows poly rows and li1 rows and columns only, while the strapped mux
  needs one met1 wire.
- A mux column that mixes a small select inverter with the large data path came out with
  difftap.3, li.3 and poly.4 errors at 18 tracks.

The cells carry no flexcell tap rows, so the li1 rails need not be 0.95 um wide. The
template (itsel/layout/template.py) has these values:

- The height is 17 tracks (5.78 um), the fewest from 15 to 18 at which three poly
  contact rows fit between nfet 1.3 um and pfet 2.0 um. 16 tracks leave room for pfet
  1.815 um only.
- The met1 rails are 0.48 um and the li1 rails 0.34 um, both centred on the cell edge,
  with an mcon at the centre of every site.
- Continuous ptap and ntap strips, 0.29 um tall, are centred on the cell edges with a
  licon at the centre of every site, so abutted cells share one strip.
- Every cell has n-diffusion from 0.415 um to 1.715 um and p-diffusion from 3.365 um to
  5.365 um. The poly contact rows are at 1.99, 2.44 and 2.89 um, the nwell starts at
  2.62 um and nsdm meets psdm at 3.16 um.
- Implants extend 0.125 um and the nwell 0.18 um past the cell's sides, so that a lone
  cell and the end of a row keep their enclosures while abutted cells overlap only on
  the same layer.

The GDS writer (itsel/layout/gds.py) draws the tap layer (65/44) where diffusion lies
under the implant of the opposite device type, npc over every poly contact (joined where
two pieces would be closer than 0.27 um) and the met1 rails.

Mux pair
--------

Both cells come from cells/mux2i/mux2i.py. Eleven columns run from left to right: SN
contacts, the select gate, VSS and VDD contacts, the A gate, N1, the A pass gate, Y,
the B pass gate, N2, the B gate, and VSS and VDD contacts. The transmission-gate form
adds licons on the n and p sides of N1 and N2 and joins each pair in li1. The tristate
form leaves those diffusions uncontacted and otherwise keeps every shape.

- S runs in poly along the middle row from the select gate to both pass gates. The A
  gate is split into an n and a p gate, each with its own contact, so that the S row
  passes between them.
- SN leaves the select inverter in met1 and drops to the two pass gates' contacts,
  crossing the N1 strap and Y.
- The select inverter has the data path's widths, because a narrower one would need a
  diffusion jog that poly.4 and poly.7 leave no room for beside a 0.23 um step.
- Each inverter gate and its pass gate are 0.69 um apart, so that the SN contact of
  the pass gate fits between the li1 strap and Y. The tristate form keeps that spacing,
  where it alone would need 0.53 um, and so carries 0.16 um more inner diffusion than a
  layout of its own would.

Side states and budget
----------------------

The side states that a related pin runs are chosen as follows.

- Every sensitising side state runs at the smallest slew and load. States whose delays
  and transitions there lie within 1% of the smaller on every arc form a class. Only the
  class's first state runs the other three corners of the table, and the others take its
  figures there. In cmp42_2, states that differ only in X3 and X4 with the same X3 ^ X4
  form such classes, which cut the screen of X1 at tt from 64 transients to 40.
- A pin with no more sensitising states than output arcs and edges (each pin of the mux
  pair, for example) runs every state in full, so its tables hold the slowest state at
  every point.
- Otherwise each of the 21 points that the screen did not run takes its states from a
  prediction. A state's delay and transition at a point are predicted bilinearly, in the
  table's indexes, from its four screened corners. For each output arc and edge the point
  runs the state with the slowest predicted delay. An arc can then hold its rising delay
  from one state and its falling delay from another. The swings of held outputs (below)
  count as arcs and edges of their own, so the slowest swinging state of each runs too.
  A state whose predicted transition leads every one run for that arc by more than 5%
  runs as well, largest lead first, while the point holds no more states than the pin has
  arcs and edges, swings included. A lead past 2% that is not run is counted, printed
  with the largest one and kept in the results. Leads between 2% and 5% are not run because running them filled
  cmp42_2's points and took its characterisation past CI's hour on 2 cores, and
  signoff's arcs check takes the slew of any state.

A choice made once for a whole table would run the top corner's slowest state at the
small slews too, where another state is slowest, and would pay a full table for each
state that a corner added. The choice for each point follows the screened corners across the table and, since one
state is often the slowest for several arcs at a point, runs fewer transients than the
worst case below.

For cmp42_2 every side state of every pin sensitises SUM, so the screen alone is
5 x 16 x 4 = 320 transients at most. In the worst case each of the 21 points that the
screen leaves runs one state for each output arc and edge of the function, which gives
cmp42_2 866 transients a corner and the current library 1,916. Swings are found only by
the screen, so the states that they add are not in these counts and are held to the
budgets only as they run. The characteriser's test works these
counts out from the cells' functions. The budget itself is set in the characteriser
(LIBRARY_BUDGET for the library and CELL_BUDGETS for cmp42_2), a little above those worst
cases, so that tt and ss together take the 20 minutes on 2 cores that the budgets below
give characterisation at 0.6 s a transient. The mux pair took 0.13 to 0.19 s a transient
at tt and ss (commit a79e504237ec, `make liberty`, 8 jobs at once), so the usual cost is
far lower. The characteriser prints the count and seconds of each job, and a library
whose worst-case count passes a budget fails before any job starts.

Both corners share one pool of workers, and the jobs start longest first (worst-case
transients times the cell's pins), so cmp42_2's pins at ss do not run alone at the end
of the run while the other core idles.

Input history, transitions and settling
---------------------------------------

Each table point is one transient in which the related pin rises and then falls, so the
second edge would start from whatever the first left on the cell's inner nets. In the
tristate mux those nets float in some states and keep that charge, which made some
tables up to 10% fast. The characteriser therefore sets every inner net of the extracted
cell before each edge to its voltage at the operating point of that edge's start vector,
through a switch of 100 ohm that opens 20 ps before the edge and is 1e15 ohm open. Each
edge starts as if its start vector had been held for a long time, which is also where
signoff's arcs check starts its own runs.

A history can leave a floating net further from its final value than the operating
point does. In the mirror adder, the node between the carry stage's A and B nfets can
be left near 1.5 V by an earlier vector where the operating point gives 0.07 V, and a
start from there is up to 6% slower at small slews (a schematic-level run, Design
review, Review of the characteriser's input history and settling). We do not put that
into the tables, because signoff's arcs check starts from the operating point and fails
a table that is more than 5% or 2 ps slower than its own run.

Delay and energy at each point come from the state with the slowest delay, and the
transition from whichever state run there has the slowest transition. A non-unate arc
(S to Y of the mux) can take its slowest delay and its slowest transition from
different states. Every output that an input edge moves carries that edge's whole
switching energy, because signoff's arcs check measures each pin's energy from the
supply. A tool that sums internal power over every output that switches counts such an
edge once for each output.

Last crossings and held outputs
-------------------------------

In cmp42_2 and fa_tg_2 a mux takes its data input through one inverter from the pin
whose edge also turns its select through an XOR or two (YC = T ? CINN : X1N in cmp42_2,
YC = P ? CINN : AN in fa_tg_2). After such an edge the mux first follows the data input
and only later the select's choice, so an output can cross 50 % and come back before it
settles. Delays are therefore taken at the output's last 50 % crossing in the window, and
transitions between its last 20 % and 80 % crossings.

An output that the function holds can swing in the same way. In eight of X1's sixteen
side states CARRY of cmp42_2 should hold, and it crosses 50 % and comes back after X1
moves, in some of them at every screened corner. The characteriser measures the extreme
of every held output in each window that it runs, and where it passes 50 % it times the
output's last crossing like an edge. It runs only the side states that move some
output, so an output held in a state that moves none (a mux's S with A = B) is not
seen there. That transition is twice the time from the last 50 % crossing to the 20 %
level, because a swing may turn back short of 80 %. The swings take their own arcs and
edges in the choice of states above.

An arc with a swing is split by `when` on the other inputs, as a sum of their minterms.
The states that move the output keep the function's sense, their own tables and the
energy, so signoff's arcs check, which runs only changes of the output, meets its
slowest state there. The states that hold the output get an arc without internal power
whose tables take, at each point, the slowest figure of every state run, swings
included, and whose sense covers both (X1 to CARRY is positive_unate where CARRY moves
and non_unate where it holds). OpenSTA without case analysis times both arcs and keeps
the slower, and the block's table walk and the datasheets take each entry as the larger
of the two. The Verilog specify delays come from the arc of the moving states, because
the model's output moves only there. A swing on an output that the function does not
join to the pin at all stops the characteriser.

signoff's liberty check allows an arc only the edges that the function gives it in the
arc's states, so it refuses the arc of the held states, and one arc that bounds the
swing fails its arcs check instead, which wants the slowest change within 5 %. Both
senses items (tt and ss) stay open as 'tool:' rows on signoff/pending.

itsel/char/settling.py checks the tables against single edges on the extracted cell: an
ideal straight ramp of the table's slew on one pin from the operating point of its start
vector, the other inputs at the rails, every output loaded, and a fixed 1 ps step. An
arc whose `when` holds in the state must cover the output's last edge, and its table may
lie below that last crossing by no more than the requirements' 5 % or 2 ps.
tests/cases/settling holds the edges that `make test` runs, and `python -m
itsel.char.settling --sweep CELL --corner CORNER --slew-ps S --load-ff L` runs every pin,
side state, edge and output of a cell at one point of its tables, the states that move
no output included.

The window after each edge must have settled before the point is taken. Every output
must lie within 1% of VDD of its rail, and the last tenth of the window may carry, above
the start vector's leakage, no more than 1% of the window's switching charge or 0.05 fC.
A bare current bound is not usable, because a pfet passing a low (N1P behind the A pass
pfet of the tristate mux) leaves a logarithmic tail whose excess supply current only
halves as the window doubles (179, 82, 39 and 19 nA at windows of 0.6, 1.1, 2.2 and
4.3 ns on mux2i_ts_2 at tt), while it carries about 0.1 fC. A point that has not settled
runs again with a window twice as long, at most twice, and fails after that. Leakage for
the energy comes from the operating point of each vector in the same session. The supply
current is averaged over the last tenth of the window because a single sample shows the
trapezoidal method's ringing (tens of nA either side).

The window after each edge is twice the ramp, 1.5 ns and 30 ps per fF of load. The
mirror adder's SUM takes up to 0.55 ns after A falls at ss at the smallest slew and
load, so a margin of 0.5 ns fails its measure there. A margin of 1 ns sends many of
cmp42_2's points to a window twice as long, and a retry counts twice against the budget.

The time step is set by ngspice's truncation error, with chgtol at 0.1 fC (1e-16 C) and
trtol at 0.25, and the largest step is 50 ps. At ngspice's default chgtol of 10 fC the
truncation error ignores every charge that a small output holds (0.45 fC at 0.25 fF and
1.8 V), so the step never shrinks at an output edge, and a largest step of 3 ps at the
smallest loads would have to hold the whole window. A fixed step of 10 ps reads ha_2's
25 ps output slews 1.3 to 1.8 ps long. With the truncation error following the edges,
the quiet stretches before the output moves and after it settles take 50 ps steps, and
the smallest point of ha_2, fa_mirror_2 and cmp42_2 stays within 1% or 0.2 ps of a run
whose largest step is 0.5 ps (the test of the smallest point). trtol at 1 reads the slews
up to 1.4% long. Against chgtol at 1e-18 C and trtol at 0.5, which follows every
parasitic node, the setting takes 31% less time on cmp42_2's CIN job and fa_mirror_2's A
job at tt (94 and 100 transients, one core each). The window's length therefore costs
little.

Every value that changes from one point to the next (the pin's ramp, the side inputs,
the loads and the switch sources) is set by `alter`, not by `alterparam`, because
`alterparam` needs a `reset`, which parses the whole deck again. That costs about 0.5 s
of each cmp42_2 transient and leaves the figures unchanged to the printed digit.

The budget counts every transient that was run, a retry by its window's multiple, and
the characteriser fails after the run when a cell or the library is past its budget.
It refuses a netlist with no resistor, so a capacitance-only extraction is never
characterised.

Simulation settings
-------------------

- Every ngspice run, ours and signoff's ([spice] options in signoff/itsel.toml, which
  signoff/itsel_pvt.toml takes through its include), uses a gmin of 1e-15 S. gmin and
  the temperature sit in each deck as `.option` and `.temp` lines, because ngspice
  drops options that the pipe sends at the next `reset`. At ngspice's default of
  1e-12 S the conductance across off junctions carries more current than the kit's hvt
  pfets leak. The kit's mux2i_1 drew 5.7 to 11 pA a state at the default (commit
  47e32dcc02e1, `make study`, tt) and 0.24 to 4.5 pA at 1e-15 S (commit cdcdd9f5fd81,
  `make study`, tt).
- The characteriser keeps one ngspice process a job and drives it through ngspice's pipe
  mode rather than a fixed .control block, so the screened side states choose the full
  tables inside the same session and the models load once a job.
- Our own decks inline the kit's `.lib` section for the corner as includes, because
  ngspice loads the same models several seconds slower through `.lib`.

Study netlists
--------------

The study runs every cell, ours and the kit's, from the netlist that `signoff extract`
writes with resistance and capacitance. The kit's cells take `parasitics = "rc"` from
their `[[cell]]` entries in signoff/study.toml. From its RC netlist the kit's mux2i_2
runs 16 to 24% slower on average over the six arcs than from its capacitance-only one,
and mux2i_1 8 to 11% slower (commit 2d6fe14c2290, `make study`, tt and ss).

Every cell is also run from a capacitance-only extraction, and the study gives the delay
that wire resistance adds as a column of its own. `make study` writes that extraction's
configuration, build/study/study_c.toml, from signoff/itsel.toml with
itsel/study/extraction.py. `signoff extract build/study/study_c.toml --to
build/study/capacitance` then writes the netlists straight into build/study/capacitance,
so characterisation never reads them. The adders' study takes the same path.

The kit's cells use pfet_01v8_hvt and, at _1, half our widths, so the study gives every
row's devices and widths beside it, and the kit's _2 cells are run as well.

At -40 C even 1e-15 S adds about a third to the leakage of a state whose off devices
pass some tens of fA, so the study report states that floor beside the leakage of each
corner at -40 C.

Adder study
-----------

The adder bench (itsel/study/adder_bench.py) runs one transient a cell and corner that
walks every ordered pair of different input vectors once, in a fixed order (56
transitions for a full adder, 12 for a half adder), from 100 ps ramps into 10 fF on each
output, 3 ns a vector. Delays are taken on the transitions that change one input, and
the worst over side states and edges is kept. Energy per vector is the supply energy of
a transition less the destination vector's leakage, loads included. Single transitions
move by up to a third with the walk's order, because each starts from the charge that
the one before left, so the study gives only the mean and the maximum. Every window of
every cell, ours included, must end with each output within 1% of VDD of the rail that
its function gives. signoff's logic check judges our cells as well, but its report gives
a count of steps and not the vectors, so it cannot show that every vector was applied.
Every cell also runs from a capacitance-only extraction for the Wire R column, as in the
mux study. The kit's ha_2 is run beside our ha_2, so that one kit row has the same drive.

The verdict between fa_mirror_2 and fa_tg_2 is computed at each corner. The lower worst
CIN to COUT delay wins, because a carry chain lives on it, and where the two lie within
2% the lower mean energy per vector decides. The study also walks fa_tg_2's carry stage
(CINN's inverter and the COUT mux's pass gate, up to YC) in the Elmore walk's extracted
mode and sets it beside ngspice's CIN to YC delay. The output inverters are cut off for
the walk, which covers one stage, and their gates put back on YS and YC as capacitors of
the corner's measured gate capacitance.

4:2 compressor
--------------

cmp42_2 takes the transmission-gate style that both verdicts chose. Q = X3 ^ X4 and
R = X1 ^ X2 are transmission-gate XORs, R is restored by an inverter, T = Q ^ R is a third
XOR, and three transmission-gate muxes give SUM from T and CIN, CARRY from T, CIN and X1,
and COUT from Q, X2 and X4, each through an output inverter. No path passes more than two
transmission gates between restoring stages, and every device is nfet 1.3 um or pfet
2.0 um. COUT does not depend on CIN, so a row of compressors has no carry ripple.

The adder bench cannot walk every ordered pair of cmp42_2's 32 vectors (992 windows). It
walks each of the 160 single-input transitions once instead, which applies every vector
and gives every delay over every side state, and then 64 vectors drawn with a fixed
seed, each different from the one before it, so that energy also covers transitions
that change several inputs. The kit has no 4:2 compressor, so two of its fa_2, extracted
with resistance, are wired as one. The first takes X2, X3 and X4 and gives COUT, and the
second takes X1, the first's sum and CIN and gives SUM and CARRY.

signoff's logic check samples the vectors only of cells far wider than cmp42_2, so it runs
its own walk through every vector of cmp42_2, and the adder bench applies all 32 as well.

Row cells and antenna data
--------------------------

The routed block needs inv_4, buf_8, tiehl and fillers of one, two and four sites beside
the study's cells. inv_4 and buf_8 are fingers of the data path's widths (nfet 1.3 um,
pfet 2.0 um), two for inv_4, two and four for buf_8's stages, which is the drive
convention in the tall template. buf_8's first stage has two fingers, the lowest delay
from the driving inverter's input to X at the block's select load in a schematic sweep.
tiehl gives each output through the channel of a device that the other output gates, at
the template's widths.

Every cell has a kind, which is logic, tie, tap or fill. A tie cell has outputs and no
inputs, its Liberty function is 0 or 1, it has leakage and no arcs, and the characteriser
gives it no transients. A tap or filler is in Liberty for its area only, marked dont_use,
and in Verilog as an empty module. Their LEF class is CORE WELLTAP for the tap and CORE
SPACER for the fillers. The supply-current bench reads the current at the DC operating
point, so a cell with no device reads no current and a short between the rails still
does.

The LEF writer (itsel/layout/lef.py) traces each signal pin through met1, mcon, li1,
licon, poly and diffusion with KLayout's netlist extractor and writes the gate area (poly
over diffusion) that an input reaches as ANTENNAGATEAREA and the diffusion that an output
reaches as ANTENNADIFFAREA, in the kit's form without a LAYER. An input that also reaches
a pass gate's diffusion carries both. A pin that reaches neither, an output with no
diffusion, a label on no shape and two pins joined through poly or diffusion stop the
writer, so no zero is ever written.

Block
-----

In the carry-select part of the block, both fa_tg_2 chains read each bit's two operands,
so every operand net carries two pins, and fa_tg_2's A is its heaviest input (35 fF at
tt, against 10 fF on B and 20 fF on CIN). With the chain's own carry on A, the best
assignment of the three nets put 39.6 fF of pins on a CARRY or COUT output whose tables,
and so max_capacitance, end at 40 fF, and the routed wires took it to 43 to 46 fF. A
buf_8 therefore drives each bit's second operand to both chains' A (four buf_8, 74 um2),
the first operand goes to both B pins, and the chain carry to CIN, which keeps every load
of the block inside its driver's tables.

The proof reads the cells' functions from the typical Liberty with yosys `read_liberty`,
which is what timing and the flow see, rather than from models written from the families.

The flow's own figures are read back by block/report.py, which fails when the floorplan
or repair_design changed the netlist or when the final netlist differs from the written
one (taps and fillers aside, ties compared). The block uses the committed typical
Liberty, so it runs right after the layout, before characterisation. The flow's antenna
check after detailed routing stands for antennas, which signoff's routed check leaves
out.

Block timing
------------

OpenSTA times the routed block at tt and ss, with the flow's SPEF and with ideal wires, so
the study can say what the routing parasitics cost. Our own reader (itsel/char/timing.py)
takes the path with the least slack and the worst pin of the max slew and max capacitance
checks, and it looks each cell's delay up again in the Liberty tables at the input slew
and load that OpenSTA prints. A stage more than 5% (2 ps at least) or a path more than 5%
from OpenSTA fails the run, as does a slew or load on the path outside its cell's tables,
so the block's paths stay where the characterisation has figures.

The kit's version of the block comes from the same generator through a cell map (two fa_2
for each cmp42_2, as in the adder study) and is routed on the flow's own sky130hd
platform. Its proof reads the kit's Liberty with `-ignore_miss_func`, because the kit's
clock gates have an output without a function. Our reader is not run on the kit's
Liberty, whose arcs it was not written for, so the kit's block gets OpenSTA's figures
only.

Corners, report and datasheets
------------------------------

signoff/itsel_pvt.toml includes signoff/itsel.toml and adds ff (1.95 V, -40 C) and tt at
-40 C and 125 C, so the pvt run carries the same [spice] line, cells, benches and faults
and checks all five corners. `make pvt` therefore builds the tt and ss views as well. A
Liberty file is named by its corner's process, temperature and supply, so two corners of
one process differ by name, and its first line names the run that generated it. CI's
[[rebuilt]] names the tt and ss files only, because the pvt files are committed from a
`make pvt` run.

The study report (Itsel study) is generated by itsel/study/report.py from the results
that the mux, adder and block studies write under build/, and the verdicts are computed
there. The mux is chosen by its worst data delay (energy within 2%) and the full adder by
the adder study's rule. Each datasheet is generated by itsel/study/datasheet.py from the
committed Liberty files, the built layout and the kit's Liberty, which is read from the
PDK at run time, so the datasheet test holds only our own figures.

Elmore walk
-----------

- Textbook mode first gives each diffusion island its capacitance. An island shared by
  exactly two series devices of one type, on a net that is no port or rail, counts one
  width, and any other counts each terminal. Only then are islands that a wire joins
  summed into one node, so the strapped N1 is 2C on the n side plus 4C on the p side
  (6C), and Y stays 2+4+2+4 = 12C however its islands are drawn, as the lecture counts.
- Both modes take the delay as the first moment of the whole conducting network, so a
  node that hangs off the output through a conducting device (the tristate form's inner
  node on the other side of its pass gate) counts with the resistance that it shares
  with the output's path.
- Extracted mode builds the conductance matrix of the whole network, resistors and
  conducting devices together, and takes the first moment of the output's response
  (the Elmore delay of a network with loops). The strap and the two conducting pass
  devices form a loop through Y, which no tree walk can hold.

Package
-------

The itsel package has three parts, and no module imports from a part above its own.

- itsel/layout is at the bottom. It holds the template (template.py), the drawing code
  (draw.py), the GDS and LEF writers (gds.py, lef.py) and the cell loader (library.py).
- itsel/char holds characterisation. It contains the ngspice sessions and decks
  (spice.py), the characteriser (characteriser.py, run as `python -m itsel.char`), the
  Liberty and Verilog writers (liberty.py, verilog.py), the Liberty and netlist readers
  that block timing and the block use (timing.py, netlist.py), the Elmore walk
  (elmore.py), the device figures (devices.py) and the run's commit (run.py). The
  characteriser reads each extracted netlist through the Elmore walk's reader to find the
  inner nets that it sets before every edge.
- itsel/study is on top. It holds the mux, adder and block studies (mux_study.py,
  adder_study.py, block_study.py), the mux and adder benches (mux_bench.py,
  adder_bench.py), the study report (report.py), the datasheets (datasheet.py) and the
  writer of the capacitance-only extraction's configuration (extraction.py).

itsel/build.py (`python -m itsel.build layout` or `verilog`) writes the GDS, LEF and
Verilog views from the two lower parts. benches/ keeps only the benches that signoff runs
(datapath_devices.py and supply_current.py), and both import from itsel/char.

Cell list
---------

The library's cells are listed once, as [library] cells in signoff/itsel.toml, because
signoff needs them in its configuration. itsel/layout/library.py reads that list
(names()) and loads every family source under cells/ (cells()), which fails when a family
declares a cell that the list lacks or the list names one that no family declares.
block/flow.sh, block/platform.mk (through the flow script), block/report.py, the
datasheets and the tests take the list from there. Each family source also names its
cell's twin in the kit (Cell.kit) as the kit's function and our pins by the kit's names,
and the datasheets find the kit's _1 and _2 cells from it.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Budget on 2 cores
   * - install
     - 4 min
   * - layout and LEF, all cells
     - 3 min
   * - extract
     - 1 min
   * - characterise, tt and ss
     - 20 min
   * - block flow and STA
     - 8 min
   * - signoff run, whole
     - 16 min
   * - tests and study
     - 4 min
   * - unallocated
     - 4 min
