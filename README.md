# Itsel

Itsel is a standard-cell library for SKY130 that settles which mux, adder and compressor
topologies a shuttle team should tape out. Rival forms of one function are drawn in the
same tall template, extracted, characterised with our own ngspice runs and compared with
the kit's cells (sky130_fd_sc_hd). Every view is rebuilt from source at every landing.

## Cells

| Cell | Function | Ports | Size (um) | Notes |
| --- | --- | --- | --- | --- |
| mux2i_tg_2 | Y = !(S ? A : B) | A B S Y | 4.14 x 5.78 | transmission-gate form, N1 and N2 strapped |
| mux2i_ts_2 | Y = !(S ? A : B) | A B S Y | 4.14 x 5.78 | tristate form, the same layout without the straps |
| ha_2 | SUM = A ^ B, COUT = A & B | A B SUM COUT | 5.06 x 5.78 | NAND2, OAI21 for XNOR, two output inverters |
| fa_mirror_2 | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | A B CIN SUM COUT | 7.36 x 5.78 | mirror adder, 24 core devices and two output inverters |
| fa_tg_2 | SUM = A ^ B ^ CIN, COUT = maj(A, B, CIN) | A B CIN SUM COUT | 10.58 x 5.78 | transmission-gate XOR and two select muxes, 26 devices |
| cmp42_2 | SUM = X1 ^ X2 ^ X3 ^ X4 ^ CIN, CARRY = maj(X1, X2 ^ X3 ^ X4, CIN), COUT = maj(X2, X3, X4) | X1 X2 X3 X4 CIN SUM CARRY COUT | 19.32 x 5.78 | 4:2 compressor, three transmission-gate XORs and three select muxes, 46 devices |
| inv_4 | Y = !A | A Y | 1.38 x 5.78 | row inverter, two fingers |
| buf_8 | X = A | A X | 3.22 x 5.78 | select buffer, two fingers and then four |
| tiehl | HI = 1, LO = 0 | HI LO | 1.38 x 5.78 | each output through a device that the other output gates |
| tap | none | | 0.46 x 5.78 | the library's tap cell and endcap |
| fill_1, fill_2, fill_4 | none | | 0.46, 0.92 and 1.84 x 5.78 | fillers |

Every cell also has VDD and VSS. The mux pair is drawn from one source,
cells/mux2i/mux2i.py, and the two cells differ only in the licons and li1 that join the
n and p sides of N1 and N2. Each holds 8 data-path devices (nfet 1.3 um, pfet 2.0 um,
one finger each) and its own select inverter of the same size.

ha_2 (cells/ha/ha.py) holds 14 devices. A NAND2 of A and B drives the COUT inverter and
the NAND input of an OAI21, whose output is XNOR, and the SUM inverter restores it. Core
devices are 0.84 um and the output inverters have the data path's widths. Its pull-down
network splits the n row into three islands, and the two diffusion breaks set the width
at 11 sites. NAND is joined in met1, so its wire crosses A and B.

fa_mirror_2 is drawn from cells/fa_mirror/fa_mirror.py. Its 24 core devices are 0.84 um
wide, and its output inverters have the mux's widths. The carry stage shares one
diffusion strip with the COUT inverter and the sum stage another with the SUM inverter.
Every gate lands on a li1 track of its net between the rows, so CON, SN and both outputs
join their n and p sides in met1.

fa_tg_2 (cells/fa_tg/fa_tg.py) holds 26 devices, all at the mux pair's widths. A
transmission-gate XOR gives P = A ^ B, with B selecting between A and AN through the
select inverter BN. Two muxes built like the mux pair, each with its own select inverter
of P (PN1 and PN2), give YS = P ? CIN : CINN and YC = P ? CINN : AN, and the output
inverters give SUM = !YS and COUT = !YC. The six pass gates share one diffusion strip
from CIN to A with the mux pair's spacing. P runs in poly along the middle pad row from
both select inverters to the four P gates of the muxes, and B does the same for the XOR.
Ten nets, counting the supply pair once, meet an odd number of device columns, so the
cell needs five diffusion strips, and the four breaks and the pass gates' spacing set the
width at 23 sites. AN, CINN, YS, YC, A and CIN run between strips on met1 tracks over
the p diffusion, and P and PN2 on tracks over the n diffusion.

cmp42_2 (cells/cmp42/cmp42.py) holds 46 devices at the mux pair's widths, 42 sites wide.
Transmission-gate XORs give Q = X3 ^ X4 and R = X1 ^ X2, an inverter restores R, and a
third XOR gives T = Q ^ R. Muxes built like the mux pair give YS = T ? CIN : CINN,
YC = T ? CINN : X1N and YO = Q ? X2N : X4N, and the output inverters give SUM, CARRY and
COUT. No path passes more than two pass gates between restoring stages. COUT does not
depend on CIN. From the SUM inverter to the X1N inverter the cell follows fa_tg_2's
arrangement, and the X3N and X4N inverters, the Q XOR and the COUT mux follow.

The row cells serve the routed block. inv_4 and buf_8 (cells/inv/inv.py) are inverter
fingers of the data path's widths on one diffusion strip, two for inv_4 and two and four
for the stages of buf_8. The first stage of buf_8 was sized with A driven by a drive-2
inverter and X loaded as the block's select net, five S pins of mux2i_tg_2 and about
20 fF of wire (70 fF). Two fingers gave the lowest delay from the driver's input to X at
tt and ss, because a larger first stage slows the edge at A by more than it gains after
it. The sweep and its conditions are given in the source. The first stage's output
reaches the pad of the second in met1 over the output straps.

tiehl (cells/tie/tie.py) holds one pfet from VDD to HI, gated by LO, and one nfet from
VSS to LO, gated by HI, so no pin is a rail. The nfet takes the left half of the n row
and the pfet the right half of the p row, so each gate runs into the band between the
rows beside the other device. The fillers (cells/fill/fill.py) hold only the template's
rails, wells and taps. Their LEF class is CORE SPACER.

The routed block is described under Block below, and signoff/pending lists every part
that is not built yet.

## Template

All template values are in itsel/layout/template.py, and rule values come from c4m-pdk-sky130's
PDKMaster technology wherever it holds them.

| Item | Value |
| --- | --- |
| height | 17 tracks of 0.34 um (5.78 um) |
| site | itsel_tall, 0.46 um by 5.78 um, CLASS CORE, SYMMETRY Y |
| rails | met1 0.48 um over li1 0.34 um, both centred on the cell edge, mcon at every site |
| taps | continuous ptap under VSS and ntap under VDD in every cell |
| signal pins | li1; Y and every pin of the other logic, row and tie cells cover a point of the kit's li1 grid, while S, A and B of the mux pair miss it by 0.21 to 0.23 um (listed on signoff/pending) |
| devices | nfet_01v8 and pfet_01v8, L = 0.15 um |

The height is the fewest tracks from 15 to 18 at which the mux's split select column
holds its three poly contact rows between nfet 1.3 um and pfet 2.0 um. Cells are drawn
as PDKMaster shapes on the kit's masks by itsel/layout/draw.py. c4m-flexcell's
ActiveColumnsCell compactor is not used for drawing: at this height it offers only its
own minimum or maximum widths, it cannot place the met1 select wire that the strapped
mux needs, and a mux column with mixed widths came out with diffusion, li1 and poly
spacing errors. The GDS writer (itsel/layout/gds.py) adds what PDKMaster's sky130 technology
lacks: the tap layer, npc over poly contacts and the met1 rails.

## Abstracts

itsel/layout/lef.py writes each cell's LEF from the built GDS, so pins and obstructions follow
the layout. It traces every signal pin through met1, mcon, li1, licon, poly and
diffusion with KLayout's netlist extractor, and writes the gate area (poly over
diffusion) that the pin reaches as ANTENNAGATEAREA and the source and drain diffusion
that it reaches as ANTENNADIFFAREA. Both are written in the kit's form, with no LAYER.
An input that also drives a pass gate's diffusion (A and CIN of fa_tg_2) carries both
figures. The writer fails on a pin that reaches neither, an output that reaches no
diffusion, a label on no shape, and pins joined through poly or diffusion, so no zero
area is ever written.

## Characterisation

itsel/char/characteriser.py characterises every cell on the netlist that `signoff extract` writes, at
the specification's corners tt (1.80 V, 25 C) and ss (1.60 V, 100 C). One ngspice
session serves one cell, corner and related pin, loads the models once and runs one
transient a table point, in which the pin rises and then falls. Before each edge every
inner net is set by a switch to its voltage at the operating point of the edge's start
vector, and each window must have settled (outputs within 1% of their rails, the supply
back at leakage) or it runs again twice as long. Delays end at the output's last 50 %
crossing in the window and transitions run between its last 20 % and 80 % crossings,
because in cmp42_2 and fa_tg_2 an output can cross 50 % and come back before it settles.
ngspice's step follows its truncation error (chgtol 1e-16 C, trtol 0.25) up to 50 ps. A pin with no more side states than output
arcs and edges runs every state over the full 5 by 5 table. Otherwise every side state
runs at the smallest slew and load, states that agree there within 1% share the other
three corners of the table, which one state of each class runs, and each of the other 21
points runs the state that those four corners predict slowest in delay for each output arc
and edge, and a state whose predicted transition leads by more than 5% where there is room. Delay and energy come from the slowest of the states run at each point, and the
transition from the slowest transition among them. An output that the function holds
but that crosses 50 % and comes back (CARRY of cmp42_2 after X1) is timed like an edge,
its swings choose states as arcs of their own, and its arc is split by `when`: the states
that move the output keep the function's sense, tables and energy, and those that hold
it get an arc whose tables take the slowest figure of every state, swings included. Every output that an edge moves carries the edge's
whole energy. Slews run from 5 to 500 ps (20 to 80 %) and loads from 0.25 to 20 fF times
the drive. The library is budgeted by count of transients a corner, for the whole
library and for cmp42_2 on its own, and both figures are set in the characteriser. It
refuses a plan past either and fails a run that went past it.
Both corners share one pool of ngspice jobs, longest first.
itsel/char/liberty.py writes one Liberty file a corner into lib/, and the Verilog models in
verilog/ take their specify delays from the centre of the tt tables. itsel/char/settling.py
checks the committed tables against single edges on the extracted cells
(tests/cases/settling, run by `make test`), and with `--sweep CELL` against every pin,
side state, edge and output at one table point.

tiehl has no inputs, so it is characterised for leakage only, and its Liberty cell gives
HI the function "1" and LO "0" with no timing. Leakage is the VDD pin's current at each
input state. A high input that drives a pass gate's diffusion (A and CIN of fa_tg_2, X1,
X4 and CIN of cmp42_2) also draws leakage from its driver, which these figures leave out. The tap and the fillers carry their area
and leakage, marked dont_use and dont_touch.

## Study

The study's answer is doc/study.rst, where a reader starts: for each function, each
topology's delay, energy, leakage and area at tt and ss beside the kit's cell, and the
topology to tape out at each corner with its reason, computed from the figures
(itsel/study/report.py). It also holds the hand arithmetic against silicon (the Elmore walk
beside ngspice for the mux pair, and the share of each delay that wire resistance takes),
the block's slack and arrival with and without wire parasitics beside the kit's block,
the corner table of every Liberty file, and a list of what was not run, read from the
configurations and signoff/pending. doc/mux_study.rst, doc/adder_study.rst and
doc/block_study.rst are its sources, and doc/datasheets/ has a page for every cell.

`make study` runs the mux study, the adder study and the block study, then writes the
report. The mux study runs our mux pair and
the kit's sky130_fd_sc_hd__mux2i_1 and mux2i_2 under
one driver and two loads, measures the devices' effective resistance and junction
capacitance, walks the Elmore model (itsel/char/elmore.py) in its textbook and extracted
modes, and writes doc/mux_study.rst, which names the run that made its figures. Every
cell, ours and the kit's, is simulated from the RC netlist that `signoff extract` writes
(the kit's through signoff/study.toml) and again from a capacitance-only one, which
shows what its wire resistance costs. itsel/study/extraction.py writes that
extraction's configuration, build/study/study_c.toml, from the studied cells' entries in
signoff/itsel.toml. The adder study
(itsel/study/adder_study.py) runs the adder bench (itsel/study/adder_bench.py) on ha_2, fa_mirror_2
and fa_tg_2 and the kit's ha_1, ha_2, fa_1 and fa_2, and writes doc/adder_study.rst: the
worst delay from each input to each output, CIN to COUT apart, the energy of each of the
56 transitions between input vectors (12 for a half adder), leakage, area and devices, and
the full adder to tape out at each corner, computed from those figures. Its compressor
section runs cmp42_2 beside two of the kit's fa_2 wired as a 4:2 compressor, walking each
of cmp42_2's 160 single-input transitions and then 64 vectors drawn with seed 1.

### Datasheets

`make datasheets` (itsel/study/datasheet.py, also run by `make study`) writes
doc/datasheets/CELL.rst for every cell from the committed tt and ss Liberty, the built GDS
and the cell's schematic: function, ports with direction and capacitance, area, sites and
devices, a picture of the layout drawn by KLayout with the kit's layer properties, the
truth table and leakage by input state, delay and output transition against load at the
smallest, middle and largest input slew for every arc (plotted, with a short table), the
output resistance from the slope of the two largest loads beside the kit's _1 and _2 cells
of the same function, the switching energy at the middle of each table, and the Liberty
files that the figures come from. Each picture is a PNG under 100 kB. The inv_4 page's
input goes to tests/cases/datasheets, and tests/study/test_datasheet.py builds the page again
from it and from the kit's Liberty in the PDK and compares it with the committed text; it
also checks that the case holds the committed Liberty, so a Liberty change shows until
`make datasheets` runs.

### Corners

CI characterises and signs off tt (1.80 V, 25 C) and ss (1.60 V, 100 C). `make pvt`
characterises ff (1.95 V, -40 C) and tt at -40 C and at 125 C as well, copies their
Liberty to lib/itsel__ff_n40C_1v95.lib, lib/itsel__tt_n40C_1v80.lib and
lib/itsel__tt_125C_1v80.lib, whose first line names the commit of the run, and runs
`signoff run signoff/itsel_pvt.toml`. That configuration includes signoff/itsel.toml, so
it carries the same cells, benches, faults and [spice] line (gmin = 1e-15 S) and checks
all five corners. The pvt Liberty files are committed from such a run and are not
rebuilt in CI ([[rebuilt]] names the tt and ss files only). A Liberty file is named by
its corner's process, temperature and supply in the kit's form.

## Block

The block that the row cells serve is adder4x8, which adds four 8-bit operands
(S[9:0] = A + B + C + D). block/adder4x8.py writes its structural netlist,
block/adder4x8.v, which is committed and must not be edited by hand.

- Eight cmp42_2 reduce A, B, C and D bit by bit to a sum word and a carry word. COUT of
  each bit enters the next bit as CIN, and a tiehl holds the first CIN low. SUM of bit i
  weighs 2^i, while CARRY and COUT of bit i weigh 2^(i+1), so CARRY of bit 7 and the last
  COUT both enter bit 8.
- Bit 0 is the first compressor's SUM. Bit 1 is an ha_2 and bits 2 to 4 are fa_mirror_2,
  rippling a carry whose last value is the select.
- Bits 5 to 9 are computed twice, by two chains of four fa_tg_2 whose carry-in a second
  tiehl holds at 0 and at 1. The last full adder of each chain takes CARRY and COUT of
  bit 7, and its carry out is bit 9. Each bit's two operands reach both chains: one on B
  (10 fF a pin at tt), the other through a buf_8 on A (35 fF a pin), and the chain's own
  carry goes to CIN. Unbuffered, the best assignment of the three nets to A, B and CIN put
  39.6 fF of pins, and 43 to 46 fF with the routed wires, on CARRY and COUT outputs
  whose tables and max_capacitance end at 40 fF.
- buf_8 drives the select to five inverting muxes (mux2i_tg_2 for bits 5, 7 and 9,
  mux2i_ts_2 for bits 6 and 8), and an inv_4 behind each restores the polarity.

| Cell | Instances |
| --- | --- |
| cmp42_2 | 8 |
| ha_2 | 1 |
| fa_mirror_2 | 3 |
| fa_tg_2 | 8 |
| mux2i_tg_2 | 3 |
| mux2i_ts_2 | 2 |
| inv_4 | 5 |
| buf_8 | 5 |
| tiehl | 2 |

The tap and the fillers are not in the netlist, because placement inserts them.

`make proof` runs block/prove.py: yosys reads the cells' functions from the typical
Liberty (lib/itsel__tt_025C_1v80.lib) and the netlist, checks that every net has exactly
one driver, builds a miter of the flattened netlist and `assign S = A + B + C + D`, and
proves with `sat -verify -prove-asserts` that no input vector tells them apart. Any other
end fails with yosys's error and, for a wrong sum, the counterexample, and the log is kept
in build/proof/adder4x8.log. The tests also evaluate the netlist in Python (itsel/char/netlist.py)
over every combination of eight corner words, walking single bits and 4,000 random
vectors (seed 14), and run the proof on a copy patched with
tests/faults/adder4x8_swap.patch, which swaps two bits of C and must fail; the same patch
is the `[[fault]]` adder4x8_swap, which signoff plants and our proof must catch. `abc
-liberty` is not used, because ABC's mapper stops on an assertion with our Liberty files.

### Flow

`make block` runs block/flow.sh. It lays out an OpenROAD flow scripts platform in
build/block/platform: the kit's sky130hd config.mk, track, routing and KLayout files are
copied there, and block/platform.mk, included at the end of config.mk, replaces the LEF,
Liberty, GDS, site (itsel_tall), tap, tie, filler and power-grid settings with ours. The
cells' LEF and GDS come from `make layout`, the Liberty from the committed typical corner,
so the block can run before characterisation. Nothing of the kit's platform is committed.

The netlist goes in as written (block/config.mk): SYNTH_NETLIST_FILES skips synthesis,
block/hooks/post_synth.tcl sets dont_touch on every instance and signal net,
DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0, and the SKIP_ variables turn off tie fanout,
CTS repair, incremental repair, last gasp, gate cloning and pin swap. The power grid's
global_connect skips dont_touch instances, so block/hooks/pre_pdn.tcl takes the mark off
and block/hooks/post_pdn.tcl puts it back. block/pdn.tcl draws met1 rails on the rows and
the kit platform's met4 and met5 straps. Every cell carries its own continuous tap strips,
and block/tapcell.tcl adds the tap cell at both ends of each row and, with the kit's
`-distance 14`, checkerboarded about 27.6 um apart within a row. The flow runs on
ITSEL_FLOW_THREADS threads (2 unless set), with OR_SEED = 1.

block/report.py then reads the flow's logs and results and writes build/block/report.txt:
the instances, the cell area (summed from the netlist and the cells' LEF, and compared
with the flow's figure), die and core, utilisation, the detailed router's DRC count, the
antenna check after detailed routing, and the flow's time. It fails when the floorplan
removed an instance or net or had timing to repair, when repair_design resized a cell or
added a buffer, when the final netlist differs from block/adder4x8.v in an instance or a
connection (taps and fillers aside, ties compared), when the flow's final report counts
a max capacitance or max slew violation (every net is dont_touch, so repair_design leaves
an overloaded net alone and only this count shows it), or when a log section or figure is
missing. signoff's routed check judges the block's DRC, LVS and its use of every row cell
as now drawn (signoff/itsel.toml, [routed]); it does not judge antennas, so the flow's
antenna check stands for that, and a violation goes on signoff/pending as a miss row.

### The kit's version

For the block study the same structure is also built from the kit's sky130_fd_sc_hd cells.
`python3 block/adder4x8.py --kit build/block_kit/adder4x8.v` writes it with the same
module and instance names, and it is not committed. Both full adders become fa_2, and
ha_2, inv_4 and buf_8 become the kit's cells of the same names, tiehl becomes conb_1, and
both muxes become mux2i_2, whose Y is !(S ? A1 : A0), so our A goes to A1 and our B to A0.
Each cmp42_2 becomes two fa_2 wired as the adder study's kit compressor:
compress_i_upper adds X2, X3 and X4 into COUT and a partial sum, and compress_i_lower adds
X1, that sum and CIN into SUM and CARRY.

| Cell | Instances |
| --- | --- |
| fa_2 | 27 |
| ha_2 | 1 |
| mux2i_2 | 5 |
| inv_4 | 5 |
| buf_8 | 5 |
| conb_1 | 2 |

`block/flow.sh --kit` writes this netlist to build/block_kit, proves it against the kit's
typical Liberty, and runs the flow with block/config.mk on the flow's own sky130hd
platform, where the flow scripts install it, with the same hooks, SKIP_ variables,
floorplan and OR_SEED as our block. `python3 block/report.py --kit` applies the same
checks, with the cell sizes from the platform's LEF. yosys reads the kit's Liberty with
`-ignore_miss_func`, because the kit's clock gates give GCLK no function; a netlist that
uses one still fails, at `hierarchy -check`. `make study` runs it, then `block/sta.py --kit`
(OpenSTA's figures only, without the second calculation, which our reader does not make
for the kit's Liberty), and itsel/study/block_study.py writes doc/block_study.rst.

### Timing

`make sta` runs block/sta.py, which has OpenSTA (block/sta.tcl) read the final netlist,
the locked block/adder4x8.sdc (a 6.5 ns virtual clock, 0.5 ns of input and output delay
on every port, 0.1 ns input transition and 10 fF on every output) and our Liberty at tt
and at ss, once with the flow's SPEF and once with ideal wires. OpenSTA's reports are kept
as build/block/sta.CORNER.rpt and sta.CORNER.ideal.rpt, and the figures in
build/block/sta.txt and sta.json.

The reader (itsel/char/timing.py) takes the path with the least slack, its cells with their
input slews, loads and delays, the data arrival and required times, and the worst pin of
the max slew and max capacitance checks. As a second calculation, it looks up each cell's
delay in our own reading of the Liberty tables at the input slew and load that the report
prints (bilinear inside a table, linear beyond it), adds the printed wire delays, and
fails when a stage differs from OpenSTA's by more than 5% (2 ps at least) or the path's
cells by more than 5% in all, so a swapped edge or a missing stage shows. It also fails
on a slew or load on the path outside its cell's tables, on a driven net with no
parasitics, and on any report or section that it cannot read. Negative slack or a
violated electrical check is reported, not refused, and its test is listed on
signoff/pending as a miss row (miss:sta:CORNER).

## Use

Two commands build and check everything:

    make          # builds and characterises every cell, routes the block, signs off and times the block
    make test     # the project's own tests, after make

The machine must have magic, netgen, klayout, ngspice, openroad, sta, yosys, flock and
`signoff` on PATH, PDK_ROOT must name the folder that holds sky130A, and FLOW_HOME the
flow folder of the OpenROAD flow scripts. make stops at its first line and names what is
missing. Python 3.11 must be on PATH as python3.11 or python3.

Both commands first make the project's virtual environment, in .venv or in ITSEL_VENV
when that is set, from the pins in pyproject.toml, and run every Python step in it. They
make it again when pyproject.toml's pins change. The project itself is not installed, so
the copies that signoff patches for its faults import their own sources. pdkmaster
0.12.1 and c4m-pdk-sky130 0.2.7 are the latest that PyPI serves, and c4m-flexcell comes
in as a dependency of the latter. gdstk is not needed, because the GDS writer uses
KLayout's Python module. Outside make, the project's scripts (block/flow.sh,
block/report.py, a single test) need the environment first on PATH, for example
`PATH=$PWD/.venv/bin:$PATH python3 block/report.py --kit`.

`make block` places and routes the block, `make sta` times it, `make proof` proves the
block's netlist, and `make netlist` writes it again after a change to its generator.
`make views` copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, and
those committed views must equal the rebuilt ones. `make extract` writes the extracted
netlists, `make liberty` characterises (ITSEL_JOBS sets the number of ngspice jobs at
once, the default being the cores this process may use) and `make study` runs the mux,
adder and block studies. `make release` runs `signoff run --release`, which checks up to
5,000 junctions in the abutment check instead of 500 and fails while signoff/pending holds a row.

## Code

The package follows the data flow in three parts, and no part imports one above it.

| Part | Holds |
| --- | --- |
| itsel/layout | template, drawing, GDS and LEF writers, and the cell loader (library.py) |
| itsel/char | ngspice sessions, the characteriser, the Liberty and Verilog writers, the Liberty and netlist readers that timing and the block use, the Elmore walk and the device figures |
| itsel/study | the mux, adder and block studies, the adder bench, the report and the datasheets |

The characteriser reads each extracted netlist through the Elmore walk's reader, so the walk
sits with characterisation, beside the device figures that the studies take from ngspice.
itsel/build.py runs `make layout` and `make verilog`. cells/ holds one source and the
schematics of each family, block/ the block's generator, flow, proof and timing scripts,
and benches/ the benches that signoff runs. The tests are grouped in the same way, under
tests/layout, tests/char, tests/study and tests/block.

## Adding a cell

The library's cells are listed once, in [library] cells of signoff/itsel.toml, because
signoff needs them there. The loader (itsel/layout/library.py) reads that list and fails
when a family declares a cell that the list lacks or the list names one that no family
declares. The block's flow and its report, the datasheets and the tests read it from there.
A new cell touches these files, in the order of the data flow:

1. cells/FAMILY/FAMILY.py, the family source: its layout, ports, function, kind and the
   kit's function that its datasheet sets beside it. A new family needs its own folder.
2. cells/FAMILY/CELL.cdl, the schematic, written from the circuit and never from the layout.
3. signoff/itsel.toml: the name in [library] cells and a [[cell]] entry with the schematic
   and the ports (and a bench for a cell with no logic). A [[fault]] with its patch in
   tests/faults goes here too where the requirements name a fault for the cell.
4. signoff/pending: the cell's unbuilt row goes in the landing that builds it.
5. itsel/char/characteriser.py, only for a cell that needs a transient budget of its own.
6. block/adder4x8.py, because signoff's routed check needs every cell of the library in the
   block (the flow places the tap and the fillers itself). `make netlist` writes
   block/adder4x8.v again, and COUNTS in tests/block/test_block.py holds the block's
   instances of each cell.
7. `make views`, which writes the committed lef/, lib/ and verilog/.
8. The study that compares the cell (OURS in itsel/study/mux_study.py or
   itsel/study/adder_study.py) and the verdicts of the study report
   (itsel/study/report.py), which stops on a studied cell that no verdict judges. Then
   `make study` writes doc/ and doc/datasheets.
9. A test of the cell's own figures under tests/layout, and this README's cell table.

## Sign-off

`signoff` is the project's sign-off. It judges DRC, abutment, LVS, extraction, LEF,
originality, logic, Liberty, arcs, the routed block, the specification rows, rebuilt
views and planted faults, and the project writes no check of its own for any of these.
Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints.
