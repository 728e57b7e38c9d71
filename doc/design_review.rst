Design review
=============

The plan (Itsel architecture) was reviewed before any design work by reviewers who had
only the requirements and the plan, and every later change to it gets the same review.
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
     - tests/test_mux_fingers.py; lvs of mux2i_ts_2 in every `signoff run`
   * - R2
     - One (cmp42_2, ss) job over every sensitising side state is 40 minutes to 5 hours
       on one core.
     - high
     - Jobs per (cell, corner, related pin), one transient for both edges, side states
       pruned at the table corners, a count budget (see P1 for its new value).
     - open: the characteriser's count test
   * - R3
     - A .control loop that keeps every plot needs 68 GB for 7,200 transients.
     - high
     - `destroy all` after each run, only pins and supply currents saved.
     - open: the 50-transient memory test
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
     - open: the unit-sizing cases of the Elmore walk
   * - R6
     - On extracted netlists the walk saw only diffusion, so the strap had no
       capacitance and its resistors split N1.
     - medium
     - Extracted mode reads R and C elements and turns AD, AS, PD and PS into farads,
       as amended by P2.
     - open: the doubled-strap and removed-resistor cases
   * - R7
     - Timing-driven placement removes the buf_8 on the select net and port buffering
       adds 42 buf_8.
     - medium
     - Every instance dont_touch, DONT_BUFFER_PORTS = 1, GPL_TIMING_DRIVEN = 0.
     - open: the netlist comparison of the routed block
   * - R8
     - A 5.0 ns clock leaves about -0.8 ns of slack for the kit's cells at ss.
     - medium
     - A 6.5 ns virtual clock, with the same block in the kit's cells reported beside it.
     - open: `make sta` and the STA reader's test
   * - R9
     - A 1 to 120 fF load axis overshoots the block's loads tenfold, and 0 ps port
       slews fall below the slew axis.
     - low
     - Slews 5 to 500 ps, loads 0.25 to 20 fF times the drive, port slews and loads in
       the SDC.
     - open: the SPEF and STA range test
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
again, and none of the parts it touches is built yet, so each fix is written into the
changed plan (Architecture changes) and the part's row stays on signoff/pending.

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
     - 1,500 transients a corner for the library and 500 for cmp42_2, 15 minutes for
       characterisation on 2 cores, 5 minutes of the 60 left unallocated.
     - open: the characteriser's count test and the timed `make liberty`
   * - P2
     - Textbook mode counts the strapped N1, reached by four devices, as 12C, so the
       strapped form gives 15RC, not 12RC. In extracted mode the strap and the two
       conducting pass devices form a loop through Y that a tree walk must cut.
     - high
     - Count each diffusion island before joining strapped islands, and solve the
       conductance matrix of the whole network for the first moment.
     - open: the unit cases and a hand-solved loop
   * - P3
     - With one slowest side state per arc, fa_mirror_2 A to COUT takes its rise from
       one state and its fall from another, so one edge in Liberty is optimistic.
     - medium
     - The slowest state is chosen per output edge, and where the table corners
       disagree every such state runs the full table and the larger value is kept.
     - open: the side-state test with unequal delays in both orders, per edge
