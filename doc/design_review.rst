Design review
=============

The plan (Itsel architecture) went through a review before any design work, with only
the requirements and the plan to work from, and every later change to it gets the same
review.
Each row below is a failing case that held, with its severity, the fix or the reason
for none, and the test or run that covers it. A row whose test or run does not exist
yet is marked open, and its part is on signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A _2 tristate mux needs nfet 2.6 um and pfet 4.0 um for R/2 through a two-device
       stack. Folded, each uncontacted inner node splits into one island per finger and
       the extracted cell no longer matches the 8-device schematic.
     - high
     - _2 follows the kit's convention (nfet 1.3 um, pfet 2.0 um per stack position),
       every mux data-path device is one finger, and the template height is the fewest
       tracks that hold them (17).
     - tests/layout/test_mux_fingers.py; lvs of mux2i_ts_2 in every `signoff run`
   * - R2
     - One (cmp42_2, ss) job over every sensitising side state is 40 minutes to 5 hours
       on one core.
     - high
     - Jobs per (cell, corner, related pin), one transient for both edges, side states
       pruned at the table corners, a count budget (see P1 for its new value).
     - tests/char/test_char.py (the planned library's count against the budget); `make
       liberty` prints transients and seconds per job
   * - R3
     - A .control loop that keeps every plot needs 68 GB for 7,200 transients.
     - high
     - `destroy all` after each run, only pins and supply currents saved.
     - tests/char/test_char.py (50 transients of one arc, ngspice's resident size flat)
   * - R4
     - Layout and Liberty steps wrote into the committed views, so [[rebuilt]] compared
       a file with itself.
     - high
     - Every step writes under build/, and only `make views` copies into lef/ and
       verilog/.
     - fault stale_view (the B pin moved in the family source, views left alone),
       caught by rebuilt
   * - R5
     - "Merged diffusion counted once" at every node gives 7.5RC, 11RC and 10RC instead
       of 12, 17 and 16.
     - medium
     - Textbook mode counts per diffusion island, as amended by P2.
     - tests/char/test_elmore.py (unit-sized netlists of both forms give 12/12 and 17/16)
   * - R6
     - On extracted netlists the walk saw only diffusion, so the strap had no
       capacitance and its resistors split N1.
     - medium
     - Extracted mode reads R and C elements and turns AD, AS, PD and PS into farads,
       as amended by P2.
     - tests/char/test_elmore.py (strap capacitors doubled raise the delay; the strap
       resistor removed gives the tristate result)
   * - R7
     - Timing-driven placement removes the buf_8 on the select net and port buffering
       adds 42 buf_8.
     - medium
     - Every instance dont_touch, DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0.
     - tests/block/test_block_flow.py (the final netlist against block/adder4x8.v, and a moved
       pin, a resized cell, an added buffer and a missing instance found)
   * - R8
     - A 5.0 ns clock leaves about -0.8 ns of slack for the kit's cells at ss.
     - medium
     - A 6.5 ns virtual clock, with the same block in the kit's cells reported beside it.
     - tests/block/test_block_timing.py (slack at tt and ss), tests/char/test_timing.py (the reader),
       doc/block_study.rst (the kit's block)
   * - R9
     - A 1 to 120 fF load axis overshoots the block's loads tenfold, and 0 ps port
       slews fall below the slew axis.
     - low
     - Slews 5 to 500 ps, loads 0.25 to 20 fF times the drive, port slews and loads in
       the SDC.
     - tests/char/test_timing.py (port slews and loads inside every table they reach); block/sta.py
       fails on a slew or load outside its cell's tables on the worst path
   * - R10
     - 13 row cells in both flips make 676 junctions, beyond the 500 of an ordinary run.
     - low
     - Ordinary CI keeps signoff's sample, and `make release` runs `signoff run
       --release`.
     - `make release` (fails while signoff/pending holds a row)
   * - R11
     - Three-state outputs of demux4_tg_2 start near the data level, so an enable edge
       shows no 50% crossing.
     - medium
     - Enable and disable arcs start from the other rail by .ic, and pin capacitance is
       measured with every path off.
     - open: next release

Second review of the plan
-------------------------

These cases were found by reading the plan. Each held when its numbers were worked
again. The fixes are written into the changed plan (Architecture), and the
characteriser and the Elmore walk were built with them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - 3,000 transients a corner at 0.2 to 0.6 s is 20 to 60 core-minutes for tt and
       ss, not the 10 to 30 that the plan states, so CI could take 75 minutes.
     - high
     - A count budget set from the side-state rule (see C1), 20 minutes for
       characterisation on 2 cores at 0.6 s a transient, 4 minutes of the 60 left
       unallocated.
     - tests/char/test_char.py (count); `make liberty` prints seconds per job
   * - P2
     - Textbook mode counts the strapped N1, reached by four devices, as 12C, so the
       strapped form gives 15RC, not 12RC. In extracted mode the strap and the two
       conducting pass devices form a loop through Y that a tree walk must cut.
     - high
     - Count each diffusion island before joining strapped islands, and solve the
       conductance matrix of the whole network for the first moment.
     - tests/char/test_elmore.py (unit cases and a hand-solved loop)
   * - P3
     - With one slowest side state per arc, fa_mirror_2 A to COUT takes its rise from
       one state and its fall from another, so one edge in Liberty is optimistic.
     - medium
     - The slowest state is chosen per output edge, and where the table corners
       disagree every such state runs the full table and the larger value is kept.
     - tests/char/test_char.py (unequal side-state delays in both orders, a corner just past
       and just inside the 2% margin, the larger value kept at every point)

Review of the architecture changes
----------------------------------

The changes (Architecture) went through the same review, with only the
requirements, the plan and the changes to work from. Its check of the vertical stack,
rails, taps and mux columns against the kit's rules found no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Every side state of cmp42_2 sensitises SUM, so screening alone is 5 x 16 x 4 = 320
       transients. With per-edge states the cell needs 520 or more against a budget of
       500, and the library about 1,555 against 1,500, so the count test fails CI.
     - high
     - One full table per output arc and edge, chosen at the top-slew, top-load corner,
       with screened points reused, a second only where another corner disagrees by more
       than 2%. The budgets come from that rule's worst case: 900 for cmp42_2 and 2,000
       for the library a corner, 20 minutes at 0.6 s a transient, with signoff's share
       cut to 16 minutes.
     - tests/char/test_char.py (the planned cells' count, and a cell and a library just past
       their budgets)
   * - C2
     - Y's n side joins exactly two nfets in series, like the strapped N1, so "an island
       shared by two series devices counts once" makes Y 6C, and the walk gives 7.5RC,
       11RC and 10RC.
     - medium
     - An island counts once only on a net that is no port or rail, and the delay is the
       first moment of the whole conducting network.
     - tests/char/test_elmore.py (Y drawn as an n island and a p island joined by a wire)

Review of the simulation settings and study netlists
----------------------------------------------------

The later changes (simulation settings and the study's netlists) went through the same
review. It found the gmin claim, convergence at 1e-15 S, the inlined model section and
the CI time sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ngspice drops an option sent through the pipe at the next `reset`. If gmin went
       that way, mux2i_tg_2 at S=0, A=0, B=0 would read 13.8 pA where signoff reads
       1.2 pA, and a temperature sent that way would put ss at 27 C.
     - medium
     - gmin and the temperature are `.option` and `.temp` lines of each deck, and only
       alterparam, reset, tran, meas and destroy go through the pipe.
     - tests/char/test_char.py (one leakage state before and after a reset)
   * - D2
     - The capacitance-only extraction writes build/extracted, so a later `make liberty`
       would characterise it about 10% fast and fail arcs.
     - medium
     - `make study` copies the capacitance-only netlists into build/study and extracts
       RC again before anything reads build/extracted.
     - tests/char/test_char.py (the netlists that characterisation reads hold resistors)
   * - D3
     - The adders would still set our RC netlists beside the kit's capacitance-only fa_1
       and ha_1.
     - medium
     - The case rested on O3's wrong claim. The kit's cells are extracted with RC like
       ours, and the capacitance-only runs of both stay as a column.
     - `make study` (the study refuses an RC netlist without resistors and a
       capacitance-only one with them); tests/study/test_study_report.py
   * - D4
     - Our pfets are standard threshold and twice as wide as mux2i_1's hvt pfets, so
       delay and leakage differences come from the devices as much as the topology.
     - medium
     - Every study row gives its devices and widths, and the kit's _2 cells are run.
       Our topologies with hvt pfets are listed as not run.
     - `make study` (doc/mux_study.rst)
   * - D5
     - signoff/itsel_pvt.toml would not inherit the gmin setting, and at -40 C even
       1e-15 S adds about a third to a state that leaks tens of fA.
     - low
     - The pvt configuration must carry the same [spice] line, and the cold corners state
       the floor.
     - signoff/itsel_pvt.toml includes signoff/itsel.toml; doc/study.rst states the floor
       per junction beside each cold corner and counts the states near it
       (tests/study/test_study_doc.py)

Found in our own runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - mux2i_ts_2 S to Y rise at 500 ps and 13.5 fF: the tt table gives 249.8 ps, while
       signoff's ngspice runs reach 277.6 ps (commit 3560df8c0464, `make`, tt). Our
       transient measures the second input edge after the first, and the tristate
       form's floating inner nodes carry that history, where a start from the operating
       point leaves them elsewhere. signoff's arcs check passes the table.
     - medium
     - Switches set every inner net before each edge to its voltage at the operating
       point of the edge's start vector (Input history, transitions and settling).
     - tests/char/test_history.py (the tt table at that point against an independent run that
       lets B fall first, within 2%; the voltages that the switches set)
   * - O2
     - S, A and B of the mux pair miss the kit's li1 grid by 0.21 to 0.23 um, because
       the 0.69 um step beside the A gate flips the parity of every column after it.
     - low
     - None yet. Putting every pin on the grid needs a tenth site.
     - tests/layout/test_lef.py, listed as misses on signoff/pending
   * - O3
     - The pending list held a 'tool:' row saying that `signoff extract` writes the kit's
       cells with capacitance only. A configuration with a `[[cell]]` entry of the kit
       cell's name and `parasitics = "rc"` gives sky130_fd_sc_hd__mux2i_1 50 resistors,
       and the kit's mux2i_2 then runs 16 to 24% slower on average over its arcs than
       from its capacitance-only netlist (commit 2d6fe14c2290, `make study`, tt and ss),
       so the study's kit rows were fast.
     - medium
     - signoff/study.toml extracts sky130_fd_sc_hd__mux2i_1, mux2i_2, fa_1, fa_2 and ha_1
       with RC. The tool row is gone, and the capacitance-only runs of our cells and the
       kit's stay as the Wire R column.
     - `make study` (doc/mux_study.rst); tests/study/test_study_report.py
   * - O4
     - mux2i_tg_2 S to Y fall at 500 ps and 0.5 fF, tt: with A high and B low (S rising)
       the fall transition is 72.5 ps, with A low and B high (S falling) the delay is
       171 ps and the transition 41.7 ps. The table kept the transition of the slower
       delay, 42.9 ps, so the slew that the next stage sees was 41% fast.
     - high
     - The transition at each point is the slowest of the states run there, and a
       screened state whose transition leads by more than 2% runs the full table. The
       table now gives 72.8 ps, inside signoff's range of 41.7 to 72.7 ps.
     - tests/char/test_history.py (the table against independent runs of both states);
       tests/char/test_char.py (the transition from the other state, a leader just past and
       just inside the margin)
   * - O5
     - The window after each edge was fixed, and leakage was read as the supply current
       at its end. For a slow output the current still flows there, so leakage was
       overstated and taken off over the whole window: the kit's mux2i_1 from RC gave
       -4.0 fJ for the Y rise at 5 ps and 20 fF.
     - medium
     - Leakage now comes from an operating point of each vector. A window must end with
       every output within 1% of its rail and a tail that carries at most 1% of the
       switching charge or 0.05 fC, or it runs again twice as long, at most twice, and
       fails after that.
     - tests/char/test_history.py (a slow stage that settles in the second window and one that
       never does, the bounds just inside and just past); tests/char/test_char.py (leakage
       from the operating point, a tail just past the bound)
   * - O6
     - cmp42_2's first full characterisation took 5.5 to 5.9 s a transient (tt and ss,
       five jobs at once on a loaded machine) and 174 to 189 transients a pin, which puts
       cmp42_2 alone near an hour on 2 cores. ngspice spent 57% of a transient in KLU's
       factorisation of the 884-resistor netlist and took a 3 ps step through every
       quiet stretch of the window, and each transient's `reset` took another 0.5 s.
     - high
     - The step follows ngspice's truncation error with chgtol at 1e-16 C and trtol at
       0.25, up to 50 ps. Values change by `alter` with no `reset`. States alike within 1%
       at the first screened corner share the other three (Characterisation budget and
       side states).
     - tests/char/test_char.py (the smallest point of ha_2, fa_mirror_2 and cmp42_2 against a
       0.5 ps run; classes just inside and just past the share); the CI step times in
       each landing's notes
   * - O7
     - The first `make pvt` stopped at ff and -40 C: inv_4's A to Y fall at a 500 ps input
       slew and the lightest load crossed 50 % 9.4 ps before its input, and the
       characteriser refused any delay at or below zero. The kit's own ff -40 C Liberty
       holds 985 negative delays. Its model notices for Pdibl1, Pdibl2 and the A2 clamp
       stopped the run before that.
     - high
     - A delay is refused only where the output's 50 % would come before the input ramp
       starts; the transition must stay above zero. The three model notices pass the
       output check, as Eta0's does.
     - tests/char/test_char.py (a delay just short of and just past the ramp's start; each
       notice and its altered forms)
   * - O8
     - cmp42_2 X1 to CARRY and fa_tg_2 A to COUT tables ended up to 14% before the
       output's last 50 % crossing (commit f89d087, tt and ss).
     - high
     - Last crossings; held swings split the arc by `when`.
     - tests/char/test_settling.py, tests/char/test_swings.py
   * - O9
     - No document said that leakage counts the VDD pin only, which leaves out what a
       high input of fa_tg_2 or cmp42_2 draws through a pass gate.
     - low
     - The definition in the README, the adder study and both datasheets.
     - tests/study/test_datasheet.py

Review of the characteriser's input history and settling
--------------------------------------------------------

The changes to input history, transitions and settling (Architecture) and to
the study's netlists went through the same review, with only the requirements, the
plan and the changes to work from. The reviewer ran schematic-level decks of the
mirror adder and the tristate mux at tt and ss. It found the switch, the energy and the
settle bound sound, and that the preset matches a start from the operating point for
the tristate mux.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Floating nets were preset to the rail away from their final value. In the mirror
       adder with A rising, B low and CIN high, the node between the carry stage's A and
       B nfets floats at 0.07 V at the operating point and was preset to VDD, which made
       COUT 6.1% (4.5 ps) slower at tt, 5 ps and 0.5 fF than a start from the operating
       point, past what signoff's arcs check allows.
     - high
     - Every inner net starts at its operating-point voltage. Slower histories than the
       operating point are left out of the tables and named in the architecture notes.
     - tests/char/test_history.py (the voltages set on mux2i_ts_2); signoff's arcs check on
       fa_mirror_2 once it is characterised
   * - V2
     - The budget planned one full table per output arc and edge, while added states had
       no bound: cmp42_2 plans 866 of its 900, so two added tables or a few dozen retries
       would fail CI after a full ss run.
     - high
     - Added states fill the room that the plan counts, largest lead first, and a lead
       without room is printed and kept in the results. A retry counts by its window's
       multiple, and a run past a budget fails.
     - tests/char/test_char.py (leads in both orders, the smallest left out; a cell and a
       library one transient past their budgets)
   * - V3
     - Three-state outputs (demux4_tg_2): the second edge of a transient would enable an
       output that has floated at the wrong level since the first, and a disabled output
       passes the 1% settle bound at once.
     - medium
     - None yet. Three-state outputs must be set like inner nets and their disable arcs
       measured through a pull resistor.
     - open: next release, with R11
   * - V4
     - An interrupted `make study` leaves capacitance-only netlists in build/extracted,
       which the next `make liberty` would characterise 9 to 14% fast.
     - low
     - The characteriser refuses a netlist with no resistor.
     - tests/char/test_history.py (a capacitance-only netlist is refused)
   * - V5
     - The study sets our ha_2 only beside the kit's ha_1, of half its drive.
     - low
     - The adder study runs the kit's ha_2 as well.
     - `make study` (doc/adder_study.rst)

Review of the adder study and the characteriser's window and step
-----------------------------------------------------------------

The adder bench and the new window and time step went through the same review. The
reviewer ran schematic-level decks of an ha_2 path, a mirror adder at our widths and the
kit's fa_1 netlist. It found the leakage subtraction, the walk's order (mean and maximum
energy move 1% or less over five orders) and the energy of glitches sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A largest step of 10 ps moved a NAND2 into an inverter at 0.5 fF and 5 ps, tt, by
       2.3 ps (14.6%) on its rising slew, past signoff's 5% or 2 ps, while its delays
       held.
     - high
     - The largest step follows the load per unit of drive, 3 ps at the smallest loads.
     - tests/char/test_char.py (the smallest point of ha_2 at tt and fa_mirror_2 at tt and ss
       within 1% or 0.2 ps of a run whose largest step is 0.5 ps, in delay and slew)
   * - W2
     - By the budget's own count the planned library is 1,916 transients a corner, and at
       1 to 1.5 s for each adder transient and more for cmp42_2 characterisation takes 26
       to 39 minutes on 2 cores against its 20, which the count check never sees.
     - high
     - None yet. The count stays the gate, as the project's rules set limits by count.
       The characteriser prints seconds per job, and cmp42_2 must come with a way to cut
       its transients or their length before it lands.
     - open: the CI time is given in each landing's notes; cmp42_2's landing
   * - W3
     - signoff's logic items give a count of steps per output. Eight steps fit 000, 001,
       011, 111, 110, 100, 000, 001, which never applies 010 or 101, so the counts cannot
       show that every vector of our adders was applied.
     - high
     - The bench compares every window with the function for our cells too, and the study
       names any vector that the walk left out.
     - tests/study/test_adder_study.py (a walk without 010 is named); tests/study/test_adder_bench.py
       (the vectors applied)
   * - W4
     - The 2 ns window was never checked. The kit's fa_1 at ss settles at about 1.8 ns,
       and an RC netlist 15% slower would not, which would move energy into the next
       window.
     - low
     - 3 ns a vector, and every window must end with each output within 1% of its rail.
     - tests/study/test_adder_bench.py (an output just past 1% fails)
   * - W5
     - The hand energy check catches a factor of 2 only where an output rises. Where none
       changes the ratio was 0.62, or the hand figure 0 against about 1 fJ.
     - low
     - The check is taken where CIN rises and only SUM rises into its 10 fF, within 0.75 to
       1.35. The kit's body pins are on the measured supply.
     - tests/study/test_adder_study.py (fa_mirror_2 from its extraction); tests/study/test_adder_bench.py
       (the half-adder case, and the body pins mapped to the supply)

Review of the compressor and the characteriser's point choice
-------------------------------------------------------------

The choice of side states at each table point, the shared pool of both corners, the whole
edge energy on every output and the compressor's bench went through the same review. The
reviewer ran cmp42_2 at schematic level over every side state at every table point for X1
and X2 at tt and X3 at ss, 1,200 points in all, and from its RC extraction for one state
of X2 over the whole table. Over 336 point and arc pairs the table's delay was never more
than 1.24% below the slowest of the 16 states (X2, SUM fall at (1, 3), 291.4 ps against
295.1 ps).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - From its RC netlist one state of cmp42_2's X2 averaged 4.07 s a transient at tt and
       3.67 s at ss, so its 866 planned transients a corner come to about 119
       core-minutes, against 60 minutes for the whole of CI on 2 cores. The count budget
       does not bound time, because a cmp42_2 transient costs about ten of the mux pair's.
     - high
     - The time step, `alter` and class changes of O6. A budget in seconds was not taken,
       because the project sets its limits by count. CI's step times are given in each
       landing's notes.
     - as O6
   * - X2
     - The fa_mirror_2 test of two outputs that switch together still asserted that their
       energies add up to the edge's, and failed at exactly twice.
     - high
     - Each output must equal the edge's supply energy, and the sum is asserted as the
       double count that it is.
     - tests/layout/test_fa_mirror.py
   * - X3
     - OpenSTA's internal power charges each output the related pin's energy at that
       output's own toggle rate, so an edge that moves three outputs of cmp42_2 is counted
       three times, 1.5 times on average for the adders and 1.8 times for cmp42_2 (read in
       OpenSTA's power code and computed).
     - low
     - Stated in the architecture notes. No figure of the study comes from OpenSTA's power
       report.
     - open: no test of report_power was written
   * - X4
     - The Gray-code sequence given to signoff's logic check for cmp42_2 rested on a false
       premise. signoff samples only cells far wider, runs its own walk through every
       vector of cmp42_2, and the Gray code covers 31 of the 160 single-input moves.
     - low
     - The sequence is dropped. The swap of CIN and X4 changes COUT in 8 of the 32 vectors
       and is caught by signoff's own walk.
     - the cmp42_swap fault in signoff/itsel.toml
   * - X5
     - At points the screen did not run, the transition can fall short of the slowest
       state, because the delay leaders fill the room: X1 SUM rise at (4, 1), tt,
       schematic level, reads 23.1 ps where another state gives 27.3 ps (-15.5%), and X2
       -10.5% at (2, 1). Eleven such leads were left out and printed.
     - low
     - The notes now say that the transition is the slowest of the states run. signoff's
       arcs check takes the slew of any state. Running every lead past 2% took cmp42_2's
       characterisation past CI's hour (O6). A lead past 5% runs while the point has
       room, after the characterisation for the compressor's landing left out a predicted
       lead of 43.7% (X1 to CARRY rise at (3, 0), ss).
     - tests/char/test_char.py (a lead just past and just short of 5% and of 2%, and leads that
       fill the room largest first); the leads still left out are printed and kept in
       build/char
   * - X6
     - The 1.5 ns margin buys count, not time. X1 at ss with RC retried 6 of 64 light
       points at 1.0 ns and none at 1.5 ns, while fa_tg_2's transients took 13 to 37%
       longer at 1.5 ns.
     - low
     - With the quiet stretches at 50 ps steps the margin costs little, so it stays at
       1.5 ns.
     - none beyond the settling tests of tests/char/test_history.py

Review of the row cells and antenna data
----------------------------------------

The row cells, the cell kinds and the antenna areas in the LEF went through the same
review. The reviewer compared the antenna areas of fa_mirror_2, cmp42_2, inv_4 and buf_8
with hand calculations from the drawn islands, ran OpenROAD's tap and filler insertion and antenna check
and Yosys's hilomap on our views, and ran tiehl, the fillers and the supply-current bench
in ngspice. The antenna areas, the LEF classes, the tie cell in the flow, buf_8's first
stage (the S pin reads 10.06 fF at tt, so 70 fF is the select load) and the bench's
reading of shorts and leaks held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tiehl has a state with both devices off (HI low, LO high), from which it recovers
       only through leakage: with 5 fF on each output HI reached 90% after 8.5 us at tt,
       1.3 us at ss and 1.65 ms at -40 C (ngspice on the extracted cell). Power-up with
       real loads was clean at tt, ss and -40 C. signoff's logic check starts settled and
       cannot see it.
     - low
     - None yet. A topology without the both-off state, or a start-up bench with a stated
       limit, is left for a later landing.
     - open
   * - R2
     - tiehl's Liberty leakage, 3.4e-8 nW at tt and 3.3e-8 nW at ss, is below the solver's
       floor: both devices are on with no voltage across them, and signoff does not judge
       a cell without arcs.
     - low
     - None. The figure is written as measured and is zero for any use.
     - open
   * - R3
     - Nothing in CI reads the antenna areas yet: signoff's drc leaves antenna rules out
       and its routed check judges DRC and LVS.
     - low
     - The block's flow runs OpenROAD's antenna check after detailed routing, and
       block/report.py reads its counts.
     - tests/block/test_block_flow.py (no antenna violation on the routed block; refusals of a
       missing or garbled count)
   * - R4
     - fill_1's schematic said "site1" and ended with `.ENDS fill_`, and the committed LEF
       of inv_4, buf_8, tiehl and cmp42_2 had no antenna lines.
     - low
     - Both corrected, and the views rebuilt.
     - signoff's rebuilt and lvs checks

Review of the block
-------------------

The block's netlist, flow and flow report (Architecture, Block) went through the
same review, with the requirements, the plan and the changes to work from. The reviewer
routed the block twice on 2 threads and timed it with OpenSTA at tt and ss. Every load and
slew lay inside its cell's tables with and without SPEF (the heaviest output 26.8 fF of
40 fF, the worst slew 0.25 ns of 0.5 ns at ss), the power grid held every supply shape
with 0.18 mV of drop, every cell lies within 2.3 um of its own tap strip, and the flow took
117 s.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The commit that buffered the shared operands left the flow tests at 33 instances
       and the old hand area (1733.54 against 1807.98 um2), so `make test` failed.
     - high
     - Tests expect 37 instances and five buf_8 in the hand area.
     - tests/block/test_block_flow.py
   * - B2
     - Nothing read loads against max_capacitance: every net is dont_touch, so
       repair_design skips an overloaded net and its zero row says nothing. The netlist
       before the buffers routed with four max capacitance violations (72 to 74 fF on
       40 fF outputs) and block/report.py wrote every "kept" line.
     - high
     - block/report.py fails on a nonzero or missing max capacitance or max slew count
       in the flow's final report, and the timing run reports the worst pin of both
       checks at tt and ss.
     - tests/block/test_block_flow.py (counts of 4, 1 and a missing key refused)
   * - B3
     - The plan runs the block right after the layout, but `make` ran it after
       characterisation, so a characterisation failure kept the routed block from CI.
     - medium
     - `signoff: layout block verilog`.
     - tests/block/test_block_flow.py (`make -n signoff` lists the flow before the
       characteriser)
   * - B4
     - block/flow.sh empties build/block, which held the proof's log.
     - low
     - The proof's log moved to build/proof/adder4x8.log.
     - README and block/prove.py
   * - B5
     - The README said that the tap cell stands every 14 um; with `-distance 14` the
       tap cells stand checkerboarded 27.6 um apart within a row.
     - low
     - The README says so, and that every cell carries its own tap strips, which is what
       latch-up rests on.
     - signoff's drc (row cells between taps) and routed checks

Review of the corners, the report and the datasheets
----------------------------------------------------

The pvt configuration, the study report and the datasheets (Architecture,
Corners, report and datasheets) went through the same review. The reviewer recomputed
the mux verdict from the study's results (tt: 156.8 against 213.0 ps, ss: 206.0 against
272.4 ps), the R share (equal total capacitance in the C-only and RC netlists), inv_4's
output resistance at tt (2.376 and 1.236 kohm) and the kit's inv_1 and inv_2 at
comparable points, the five Liberty file names and the pvt configuration's inheritance of
[spice], cells, benches and faults, and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - `make study` writes the datasheets and their case between the studies and the
       report, which then found the tree changed and refused the studies' commit.
     - high
     - The documents and the case that `make study` writes are left out of the run's
       commit check.
     - `make study` at the landing commit
   * - C2
     - The corner table compared commit times with the last change to cells/, so a rebase,
       a change to the characteriser or an uncommitted new run read as current, and a
       comment in a cell's source marked tt and ss as stale.
     - medium
     - tt and ss are rebuilt and compared in CI; a pvt file is stale when a commit after
       the one its first line names changes the cells, the characteriser or the
       configurations, when that commit is not in the history, or when the file is not
       committed.
     - tests/study/test_study_doc.py (every state, with a stand-in git)
   * - C3
     - The cold-corner sentence put gmin from each node to ground and said that it raises
       a state by about a third. gmin sits across each pn junction; at tt at -40 C a
       mux2i_tg_2 state read several times its value without gmin.
     - medium
     - The report gives the floor per reversed junction and counts each cold file's
       leakage states within ten times their cell's floor (two junctions a device).
     - tests/study/test_study_doc.py (just past ten floors, the lowest in both orders)
   * - C4
     - The hand-arithmetic section gave only the resistive share and said that diffusion
       could not be parted.
     - medium
     - The extracted walk is run again with the wire resistance shorted, the diffusion
       zeroed and the wire capacitance removed, and what each adds is given beside
       ngspice less Elmore.
     - tests/study/test_study_doc.py (each part adds delay on the case netlist)
   * - C5
     - With the pvt Liberty committed, nothing said that the studies have no figure at the
       pvt corners, and two pending rows contradicted the report.
     - low
     - The report lists every configured corner that the studies did not run; both rows
       leave pending in this landing.
     - doc/study.rst
   * - C6
     - A Liberty change without `make datasheets` left every page behind while CI passed.
     - medium
     - The datasheet test checks that its case holds the committed Liberty.
     - tests/study/test_datasheet.py
   * - C7
     - The pages were not committed, so the datasheet tests failed on a clean checkout.
     - high
     - The pages are committed with their generator.
     - CI
   * - C8
     - `make views` copied every Liberty in build/lib, so an old pvt file there could
       overwrite a newer committed one.
     - low
     - `make views` copies the tt and ss files by name.
     - Makefile

Review of the set-up, the cell list and the package split
---------------------------------------------------------

The virtual environment that make builds, the one cell list in signoff/itsel.toml and
the three-part package (Architecture, Package and Cell list, and the README's Use, Code
and Adding a cell) went through the same review, with the requirements and the changed
documents to work from. The reviewer ran the cases in a scratch copy: a fresh clone
under `env -i` with Debian's python3.11, only 3.13, or none; signoff's fault copies of
the project with its environment; a pin change and a touched pyproject.toml; a
mux2i_dcvsl_2 added by the README's steps; a listed cell with no family, a family cell
left off the list and a garbled list; a missing tool. These held: the fault copies use
their own copy of the environment and install nothing, a touched pyproject.toml with the
same pins only touches the stamp, each list fault stops the build with its message, and
a missing tool stops make at its first line.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - On a machine with python3 at 3.11 and no python3.11, `command -v python3.11
       python3` in dash gives up at the first name, so make found no interpreter and
       failed with "python3 must be Python 3.11" after an install line with no pins.
     - medium
     - Each name is looked up alone, before PATH takes the environment, and make stops at
       its first line when neither is found.
     - tests/test_setup.py (python3 alone, python3.11 before python3, no Python)
   * - P2
     - Two `make venv` started 6 s apart on a new environment: the second cleared the
       first's install, which failed in ensurepip.
     - low
     - The install runs under flock on a lock file beside the environment and reads the
       stamp again there.
     - the same two runs, both exit 0
   * - P3
     - `make test ITSEL_VENV=...` passed the setting down in MAKEFLAGS, where it won over
       the settings of tests/test_setup.py, and two of them failed.
     - low
     - The tests' make starts without MAKEFLAGS, MFLAGS and MAKELEVEL.
     - tests/test_setup.py under MAKEFLAGS naming another environment
   * - P4
     - The test of a Python other than 3.11 looked for one on the machine and failed where
       3.11 is the only one.
     - low
     - The test writes its own stand-in interpreter.
     - tests/test_setup.py
   * - P5
     - A third mux or a second full adder added to a study's cells was measured and then
       left out of the report's verdicts without an error, and a third mux crashed the
       mux verdict.
     - medium
     - The report stops on a studied cell that no verdict judges, and the README's steps
       name the report. The verdicts over more rivals come with the cells that add them.
     - tests/study/test_study_doc.py (a third mux, a second full adder, a second half
       adder)
   * - P6
     - The README's steps for a new cell left out the block for cells other than the row
       cells, though signoff's routed check needs every cell of the library there, and
       two tests named their cells in lists of their own.
     - low
     - The steps say that every cell enters the block and name the block test's
       instance counts. The LEF pin test reads the cells from the loader, and the list
       test compares the loader with the configuration instead of a fixed last name.
     - tests/layout/test_lef.py, tests/layout/test_library.py
   * - P7
     - block/report.py and block/flow.sh now load the families, so run outside make with
       the machine's python3 they stop on a missing pdkmaster.
     - low
     - The README says that the scripts need the environment first on PATH outside make.
     - README

Review of last crossings and held outputs
-----------------------------------------

The change to last crossings, held outputs and arcs split by `when` (Architecture, Last
crossings and held outputs) went through the same review, with the requirements and the
changed plan to work from. Findings 1, 2, 4 and 5 were checked by runs in the review,
finding 3 by reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - signoff's liberty check refuses the arc of the states that hold CARRY (cmp42_2,
       X1), because by the function X1 never moves CARRY there. One arc whose tables
       bound the swing fails its arcs check instead: at 5 ps and 1.5 fF at tt its
       ngspice runs of changes reach 370.6 ps, while the held states settle at 427 ps
       and later at the screened corners around that point.
     - high
     - None in the Liberty, which must bound the swing. The two senses items stay open
       as 'tool:' rows on signoff/pending, and our settling bench stands in. Removing the
       swing needs the CARRY mux's select to move before its data, a change to the cell.
     - tests/char/test_settling.py; the rows on signoff/pending
   * - H2
     - The planned counts leave out the states that swings add, so with X1's two swing
       edges cmp42_2's worst case is 908 against its budget of 900, and 1,202 with every
       swing that the functions allow.
     - medium
     - The plan counts the function's arcs, and the count of what ran holds both budgets
       after the run (Side states and budget). The run of this change took cmp42_2 to 746
       transients at tt and 737 at ss.
     - tests/char/test_char.py (a cell and a library just past their budgets after the
       run); the characteriser's printed counts
   * - H3
     - A swing on an output that the function does not join to the pin, seen only at a
       point that the screen did not run, was dropped without an error.
     - medium
     - The assembly stops on a swing of any output without an arc from the pin.
     - tests/char/test_swings.py (a swing of Z at (2, 2) where Z does not read A)
   * - H4
     - Held outputs are measured only in the states that move another output, so a mux's
       S with A = B is never run. In the review's runs of both muxes at tt Y stayed within
       0.27 V of its rail there.
     - low
     - The limit is stated in the plan, and the settling sweep runs every state.
     - `python -m itsel.char.settling --sweep` of both muxes at tt and ss
   * - H5
     - The Verilog specify delay and the datasheet took the larger entry of the two
       arcs, so X1 to CARRY's fall would read about 461 ps at the table's centre, 16%
       above any change of CARRY.
     - low
     - The specify delays come from the arc of the states that move the output. The
       datasheet keeps the larger entry, which bounds every state, and says that where
       the output is held it is the time at which the swing settles.
     - tests/char/test_liberty.py (centre delays of a split pair);
       tests/study/test_datasheet.py (the page's sentence)
