Design review table
===================

This table follows every finding of the plan's design review (R1 to R8 and the minor findings) and every case of the second review that held for the plan (S1 to S4), and the cases of a new-user trial (N1 to N7). Each row gives the failing case, how serious it is, what agstix does about it, and the test or run that covers it. Where the cover belongs to a part of the library that is not built yet, the row names that part, and ``signoff/pending`` lists the open item. A few findings came up while the first cells were built, and they close the table.

"CI" below means ``.ci/run`` on a clean clone with an empty HOME, which runs ``make test``: ``make build``, the unit tests and ``signoff run signoff/agstix.toml``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A cell larger than its partner, judged at the partner's smaller load, cannot use less energy (inv_6 used 6.1 % more than sg13g2_inv_4 at 93.6 fF in the review's probe).
     - serious
     - The partner is the kit drive nearest on a log scale, and the win is judged at the cell's own reference load N x C1. ``cells/library.yaml`` names sg13g2_inv_8 as inv_6's partner and sg13g2_inv_4 as the second column.
     - The comparison table and its spec rows, which come with the energy study. Open as ``brief:figure:compare``.
   * - R2
     - Every buffer was held to sg13g2_buf_1's delay, which the kit's own larger buffers miss.
     - serious
     - Each cell is held to its partner's delay at the cell's reference load, at typ and slow. S3 below refines this for drives between the kit's.
     - The drive spec rows, with the energy study. Open as ``brief:figure:compare``.
   * - R3
     - Built views overwrote the committed ones, so the rebuilt check compared a file with itself.
     - serious
     - Every step writes under ``build/``. ``make views`` copies the built CDL and LEF into ``views/`` by hand before a commit, and ``[[rebuilt]]`` pairs ``views/cdl``, ``views/lef``, ``views/verilog`` and ``lib`` with their built copies. Neither ``make build`` nor ``make test`` copies views (S1). ``agstix verilog`` runs after ``agstix char`` and reads the built typical Liberty.
     - signoff rebuilt in CI, where every committed CDL, LEF and Verilog model equals its built copy and each Liberty figure is within 1 % of the built one, and the planted fault ``stale_views``, which signoff's faults check catches with rebuilt.
   * - R4
     - CI ran the unit tests and ``signoff run`` without building what signoff judges.
     - serious
     - ``make test`` depends on ``make build``, which runs the rule-table check, the netlist, stick, drawing and LEF steps and ``signoff extract`` from the committed tables. The study stays outside CI.
     - CI on a clean clone, which ends in ``SIGNOFF OPEN`` with drc, abutment, lvs, pex, lef, original and rebuilt passing for all four cells.
   * - R5
     - The kit's Liberty gives 9 to 13 % more delay than ngspice on the kit's extracted cells, which would show a false win.
     - serious
     - Every kit figure is to come from ngspice on signoff's extraction of the kit cell with our own bench. ``signoff extract`` already writes the kit cells' netlists (used by the S3 probe).
     - The comparison's self-test (a kit cell against itself gives no win), with the energy study. Open as ``brief:figure:compare``.
   * - R6
     - Pending rows for cells that were not in the configuration, or for checks that do not exist, turned the run into FAIL or ERROR.
     - serious
     - ``agstix:`` rows name only items that fail now, which since characterisation is the routed check alone, because there is no block yet. Everything not built yet is a ``brief:`` row.
     - CI's ``signoff run`` (SIGNOFF OPEN, no row without a failing item), and ``tests/test_pending.py``, which fails on a ``brief:`` row for a cell, fault, corner, Verilog view or block that is built.
   * - R7
     - The first release's 2-core budget came to 56 minutes with nothing measured.
     - serious
     - Each step and each check of ``signoff run`` is timed by ``make budget`` into ``reports/budget.md``, with the core count, date and commit, and so is the characteriser's ngspice time for each cell and corner. One ngspice process runs a whole table row, and the rows of all cells and corners share the cores. The sizing study is outside CI.
     - ``reports/budget.md``, measured on the 8 cores this machine has and on two of them under ``taskset``, with the time that the planted faults add.
   * - R8
     - buf_6's 5.625 um in six fingers is off the 5 nm grid, and a planted 60 nm shrink stayed inside LVS's 1 % tolerance.
     - serious
     - Fingers are whole 5 nm steps before the CDL is written, and the netlist's w is the finger count times that width, so the drawn total equals the schematic.
     - ``tests/test_netlist.py`` (``test_finger_widths_sum_to_the_netlist_w`` for every cell in the table, the buffers included; 5.625 um in six fingers gives 0.94 um fingers and 5.64 um; an off-grid finger is refused) and ``tests/test_stick.py`` (fold refuses a total that does not split into 5 nm fingers). The planted fault ``finger_width`` narrows one inner finger of agstix_buf_6's output PMOS by 100 nm, the smallest 5 nm step over 1 % of its 9.72 um, after the stick step's check. signoff's faults check finds it caught by lvs of agstix_buf_6, with W = 9.72 um in the schematic and 9.62 um in the layout.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 34 26

   * - Finding
     - Fix in agstix
     - Covered by
   * - A fault's build that reran ``agstix rules`` would regenerate the patched rule table away.
     - The compactor reads only the committed ``rules/sg13g2.yaml``. ``make build`` writes its fresh copy to ``build/rules/``, and ``make cells`` does not depend on the rules step.
     - The planted fault ``rule_spacing`` lowers Cnt.f to 0.105 um in the committed table and builds with ``make cells``. signoff's faults check finds it caught by drc on Cnt.f.
   * - A fault entry proves that LVS fails, not that DRC stays clean.
     - The W fault was also run through drc on a patched copy, because signoff's faults check runs only lvs on it.
     - See `The finger-width fault in drc`_ below: drc passes on all four cells and lvs fails on agstix_buf_6.
   * - A gap check that reuses the ordering routine is disabled by the same patch.
     - ``least_breaks`` in ``agstix/stick.py`` is an exhaustive search that shares no code with ``order``.
     - ``tests/test_stick.py``: ``test_check_passes_the_least_and_fails_one_more``, ``test_check_passes_buf_6_at_no_break_and_fails_it_at_one``, ``test_aoi222_hand_written_diagrams`` (one break passes where one is least, two fail) and ``test_check_refuses_garbled_diagrams``. The planted fault ``stick_gap`` stops the ordering from turning the follower row's fingers, and signoff's faults check finds that ``make check-stick`` exits with the gap check's message.
   * - The models' default ``pre_layout=1`` counts parasitics twice in the study.
     - The study is to run with ``pre_layout=0``.
     - The study (``brief:figure:sizing_study``).
   * - Python 3.12 exists only as pyenv's 3.12.1 build.
     - The klayout-pex environment is to name that build and fail clearly without it.
     - The second extraction (``brief:figure:extraction``).
   * - Decap cells may break M1.b after routing.
     - FILL_CELLS is to hold fill cells only.
     - The block (``brief:block:clock_fanout``).
   * - The router's tracks (Metal1 0.48 um, Metal2 0.42 um) are the reverse of the tech LEF's pitches.
     - Every signal pin has a Metal1 bar at least 0.71 um long (the Metal2 pitch plus Via1 and its end enclosures) on a tech-LEF track.
     - ``tests/test_layout.py`` tries every placement offset along the Metal2 grid and finds a whole Via1 on the bar each time. Routing itself is proved by the block.
   * - The Verilog is compared token by token while Liberty may move by 1 %.
     - Specify delays are to be rounded to whole picoseconds.
     - Characterisation (``brief:view:verilog``).
   * - Scaling every load point by drive leaves small loads out of large cells' tables.
     - The first load point is to stay at 1 fF.
     - Characterisation (``brief:corner:typ``).
   * - The kit's port order (output, A, VDD, VSS) differs from the plan's first draft.
     - The CDL, the LEF and ``[[cell]] ports`` all give Y, A, VDD, VSS.
     - signoff lvs, whose port_order items pass for both cells.
   * - Short names in commands, prefixed names in views.
     - Every view and the configuration use ``agstix_CELL``; the command line also takes ``inv_6``.
     - signoff lvs and lef today; liberty and routed later.
   * - ORFS removed hand-placed buffers.
     - dont_touch is to be set before the floorplan's repair steps.
     - The block (``brief:block:clock_fanout``).
   * - A study point on the boundary can miss after extraction.
     - The chosen point is stepped up until it meets its rows when extracted.
     - ``make study`` at f1344f869807, at eb3fb94c3ee8 and at 827016fcd9ba drew, extracted and simulated each chosen point, and none needed a step. The spec rows hold the committed sizes on every run.
   * - Characterisation decks take 2.2 s (tt) and 3.5 s (ss).
     - The budget is to be revised with measured times.
     - ``reports/budget.md``, once characterisation exists.
   * - Even finger counts widen some cells.
     - None. Width is a reported figure.
     - ``reports/budget.md`` gives each cell's width beside its partners'. At starting sizes agstix_clkbuf_8 took 12 sites against sg13g2_buf_8's 13, so the review's estimate of about 19 sites did not come true. At the studied sizes its first stage has four fingers and it takes 14 sites.

Cases of the second review
--------------------------

These cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Covered by
   * - S1
     - If ``make build`` ran the Views step, CI would copy freshly built views over the committed ones before signoff compared them, so a cell-table change committed without its views would pass.
     - serious
     - Fixed. ``make views`` is run by hand before a commit and is part of neither ``make build`` nor ``make test``.
     - The planted fault ``tests/faults/stale_views.patch`` widens inv_6's NMOS in the cell table and rebuilds the cells. signoff's faults check finds it caught by rebuilt (``views/cdl/agstix_inv_6.cdl`` differs from the built copy).
   * - S2
     - The drive row measures delay from an ideal ramp into a fixed load, so a cell with a larger input and a weaker output can pass and still slow a tree of its own kind (5.35 against 5.67 units of effort at a fixed load, 6 % slower at a fan-out of eight).
     - serious
     - Fixed. At typ and slow, a cell's input capacitance and its slower output slew at the reference load and slew are at most its partner's on the same load, and the study applies the same rows when it chooses a point.
     - The spec rows ``CELL_capacitance`` and ``CELL_slew`` through the bench ``compare_CELL``, and ``tests/test_compare.py``. At the studied sizes the ratios are 0.923 to 0.945 for capacitance and 0.934 to 1.000 for slew (``make compare`` at 0ada902f9031). The tree-of-its-own-kind case itself was not simulated.
   * - S3
     - A true drive 6 is slower than sg13g2_inv_8 at 6 x C1, so the drive row would push inv_6 up to an inv_8 with another ratio.
     - serious
     - The case holds. The win is judged on the cell's own load, so agstix_inv_6 and agstix_buf_6 are sized near the kit's drive 8, with no rows per unit of drive.
     - Spec rows ``inv_6_win`` and ``buf_6_win``, goal ``win_share``.
   * - S4
     - The gap check's least number of breaks came from each row's odd-degree nets alone. An AOI222 needs one break once its two rows share gate columns, so the check would refuse a correct AOI222.
     - serious
     - Fixed. ``least_breaks`` searches every column order common to both rows, and the odd-degree count stays as a lower bound that the search must reach.
     - ``tests/test_stick.py`` with ``tests/cases/stick/aoi222.sp``: the bound is 0, the least is 1, a one-break diagram passes and a two-break diagram fails.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 30 26

   * - Finding
     - Case
     - Fix
     - Covered by
   * - B1
     - The plan puts the widest P finger at about 1.32 um (from NW.c, Gat.c and Gat.d). pSD.i keeps the PFET gate 0.30 um inside pSD, whose top the kit sets at 3.60 um, so P Activ must end at 3.30 um and the widest P finger is 1.24 um. pSD.j likewise keeps the NFET gate 0.30 um from the VSS tie's pSD, so N Activ starts at 0.48 um and the widest N finger is 0.96 um.
     - ``agstix/template.py`` derives both rows from every rule that bounds them.
     - ``tests/test_layout.py`` draws the widest finger of each row and refuses one grid step more; signoff drc.
   * - B2
     - On a lone cell, P Activ 0.105 um from the side broke pSD.c, because the pSD reaches only 0.07 um past the side.
     - The P row's side margin includes pSD.c less the pSD's side extension (0.11 um).
     - signoff drc and abutment.
   * - B3
     - On small random cells of five to nine columns, ``order`` left one break more than the least in about 6 % of a probe's cases, and ``build_stick`` refuses such cells. The smallest real gate among them is AOI311 with one finger per device, where ``order`` finds one break and none is needed. The result depends on the order of the devices in the netlist. Inverters, the two-stage buffers and AOI222 are not affected.
     - None yet. NAND, NOR and AOI gates need a stronger order, tried on several device orders.
     - ``tests/test_stick.py`` with ``tests/cases/stick/aoi311.sp``, an expected failure that does not fail CI. ``signoff/pending`` lists it under the AOI gates.
   * - B4
     - A buffer's first stage has narrower fingers than its output stage, and the drawing step refused fingers of unequal width in one diffusion strip. Two strips would cost a break and the Act.b space between them.
     - The drawing step draws each gate's Activ at its own finger's width. Between two unequal fingers the Activ steps up to the wider one no closer than Gat.d to the narrower finger's gate, whose poly runs on past its own Activ, and the contacts sit in the narrower finger's Activ.
     - ``tests/test_layout.py``: every gate of agstix_buf_6 crosses exactly its finger's Activ within Gat.d on each side, each row is one strip, every contact keeps Cnt.c inside the Activ, and a step one grid step past Gat.d is drawn while one at Gat.d is refused, with the narrower finger on either side. signoff drc and lvs on agstix_buf_6, and drc on the finger-width fault's copy.
   * - B5
     - ``agstix build buf_2`` to ``buf_4`` failed with "only the first stage may take a port on its gates". With a one-finger first stage, the stick order put the output stage's columns first, and the compactor draws a chain from its input.
     - ``stick.order`` mirrors an order that ends at an input port, which keeps its breaks.
     - ``tests/test_stick.py``: ``test_a_buffer_starts_at_its_input_whatever_its_first_stage_folds_to`` at drives 2, 3, 4 and 6, and ``test_an_order_that_ends_at_the_input_is_mirrored``. ``make sweep`` draws buf at drives 2 to 16 and passes drc, lvs and abutment on each. buf_1 is refused with the stick step's message, because its first stage's P finger is 0.28 um, and the sweep report lists it as refused.

Findings of the first review of built cells
-------------------------------------------

These findings came from trying the first two cells as a new user would, and from the review's probes on them. Each row gives the case, what agstix now does, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 28

   * - Finding
     - Case
     - Fix
     - Covered by
   * - C1
     - The cell table set every finger count and the stick step only checked it, so a module with one 6.72 um PMOS could not be drawn and ``agstix stick inv --drive 5`` failed for want of a table row.
     - The stick step folds (``stick.fold``). It gives all devices on one gate net the least count that fits the rows, made even above one, and rounds each finger to the 5 nm grid. A count in the table is an override that must still fit. ``agstix.synth`` is the one path from an Hdl21 module to a cell, and ``agstix build``, ``stick`` and ``netlist`` go through it. A drive that the table does not list scales the nearest listed row of its function.
     - ``tests/test_stick.py`` (the fold tests), ``tests/test_synthesis.py`` (synth and each module it refuses) and ``tests/test_netlist.py`` (nearest row on a log scale, the lower on a tie). ``make sweep`` draws inv at drives 1 to 16 through ``agstix.synth``, and buf at the same drives from its scaled row, and runs ``signoff/sweep.toml`` in drc, lvs and abutment in CI, with each drive's result in ``reports/sweep.md``.
   * - C2
     - Bad input left tracebacks and half-built cells: an output folder that could not be written, ``agstix build inv_1 inv_7`` building inv_1 before refusing inv_7, a failure between a cell's GDS and its LEF, and LEF files written with mode 0600.
     - Every name is resolved before any work. A cell's GDS, CDL and LEF are written to temporary files and moved into place together, with the mode that the umask gives. A file that cannot be written is an error with its path. Note that ``inv_7`` is now a valid name, so the tests use ``inv_0``, ``inv_-2``, ``xor_2`` and a name with no drive instead.
     - ``tests/test_cli.py``: an output under a file, a read-only build folder (mounted read-only where the tests run as root), a bad second name, a failure between GDS and LEF with and without earlier views, and the file modes.
   * - C3
     - The rule table loader took ``M1.b: -0.5``, which draws a shorted cell, and ``Act.a: 0.1503`` without a word.
     - ``rules.load`` refuses a negative value, a length off the table's own grid and an area off the grid squared. The rules that the layout reads are kept apart from those recorded for provenance only, and reading a provenance-only rule is an error.
     - ``tests/test_rules.py``, with cases just inside and just past each limit, and a scan of the package's source that holds the layout list equal to the rules it reads. ``tests/test_cli.py`` runs a build on each damaged table.
   * - C4
     - On signoff's extraction at typ, agstix_inv_1 coupled A to Y with 0.213 fF against 0.072 fF in sg13g2_inv_1, because the Y bars ran on both sides of the A bar. The Miller effect doubled it, so the input capacitance was 3.34 fF against 3.10 fF at equal sizes.
     - The output has one bar in each device row and a strap right of the input bar, and all output metal keeps twice M1.b from the input bar. The P row's sources then carried one contact each, because the bar took the room of the second. E4 moved the bar and gave them two again.
     - ``reports/parasitics.md`` from ``make parasitics``, which holds the inverters only: 0.063 fF for agstix_inv_1 against 0.072 fF, and 0.056 fF per unit of drive for agstix_inv_6 against 0.084 fF for sg13g2_inv_8 (``make parasitics`` at 0ada902f9031). ``tests/test_layout.py`` holds the double space in single stages and in two-stage chains. ``tests/test_parasitics.py`` covers the report's parser and measurement.
   * - C5
     - A draw of ten rule values lowered by 5 nm (seed 20261220) had six caught and four without effect on the layout. A sweep of all fifteen rules that move the layout left three uncaught. V1.c and V1.c1 shorten or thin the signal bars, whose Via1 enclosure only a routed block can show, because the cells hold no Via1. pSD.c has slack where it is used, so the layout stays correct.
     - None for pSD.c. V1.c is caught by the pin check of E5, and V1.c1 only where a bar lies in its 10 nm window (E5).
     - The planted faults ``via_enclosure`` and ``via_endcap`` (E5).
   * - C6
     - A schematic with one ``ng=6`` device and ``pre_layout=0`` gave inv_6 12.1 fF of input capacitance against 17.65 fF extracted, because extraction writes one ``ng=1`` device per finger and the kit's fringe term is divided by ``ng``.
     - Rule for the study: its estimate models each finger as its own ``ng=1`` device, as extraction writes it, adds the template's wiring estimate, and compares its chosen point with the extracted one.
     - The study (``brief:figure:sizing_study``).

Findings of characterisation
----------------------------

These came up while ``agstix char`` was written and first run on the four cells. The probes named here were run on the extracted agstix_inv_1 in ngspice, outside the product, while the deck was chosen.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 28

   * - Finding
     - Case
     - Fix
     - Covered by
   * - D1
     - ngspice's transient step limit defaults to the print step, so a 1 ps step over a 64 ns run took 19 s for one row of agstix_inv_1 at slow. A fixed 10 ps limit took about a tenth of that, but at typ, 18.6 ps and 1 fF it gave an output slew of 10.4 ps against 8.9 ps with a 0.2 ps limit, and an energy 7 % low.
     - Each load has a window of the whole input ramp, 2 ns and 40 ns per pF per unit of drive, and the step limit is a thousandth of it, so a fast edge at a small load gets a fine step and a slow one a coarse step. The output must be within 1 % of its rail at the end of each window, or the run stops.
     - signoff arcs in CI, which simulates each table at a grid point and at its bends and finds every delay and slew within 5 % or 2 ps. ``tests/test_char.py`` fails a row whose output is 1.1 % from its rail and passes one at 0.9 %.
   * - D2
     - The first leakage figures counted VDD alone. signoff counts every source, and agstix_buf_6 at A = 1 gave 310.8 pW against signoff's 344.3 pW, because the input source feeds the gate leakage.
     - Leakage is the power of every source in the operating point of each input state.
     - signoff arcs, whose leakage items now agree (344.3 pW for that state at typ).
   * - D3
     - An inverter's ``fall_power`` is slightly negative (about -0.2 fJ for agstix_inv_1 at typ), because the rising input pushes charge through the PMOS gate overlap back into VDD, and VDD gives it back on the other edge.
     - None. The figure follows the definition that signoff's arcs check uses, energy from the supplies less leakage and less C_load V^2 where the edge charges the load, and the two edges add up to what VDD delivers per cycle.
     - signoff arcs, on rise plus fall energy, and the hand check of agstix_inv_1 in ``reports/extraction.md``, which sets each edge and the whole cycle at 300 fF beside C_load V^2.
   * - D4
     - The hand model of input capacitance counts the channel below threshold and the overlap at full value, so it comes out about a fifth above the characterised figure (0.81 for agstix_inv_1). The edge check catches C_load V^2 taken on the wrong edge, but not a swap of two correctly computed internal energies, which differ by about 1 % of C_load V^2.
     - The tolerance of the capacitance check is 0.7 to 1.3, so a factor of 2 either way fails. The swap of internal energies is caught by the edge difference of E3.
     - ``tests/test_extraction.py`` fails the report on twice or half the capacitance, on C_load V^2 added to the cycle, on C_load V^2 taken on the falling edge, and on swapped, doubled or halved edge energies. The swap is covered by ``make check-edges`` (E3).
   * - D5
     - klayout-pex finds 73 % to 97 % of Magic's wiring capacitance on the signal nets. The cause has not been looked into.
     - None yet. The delays at the reference point on the two netlists differ by 1.1 % at most, because the wiring is a small part of each node.
     - ``reports/extraction.md`` from ``make extraction``, which is not in CI.

Findings of the second review
-----------------------------

These came from probes of the four first cells in OpenROAD blocks, beside the kit's cells, and from a draw of rule values. Each row gives the case that failed, what agstix now does, and the test or run that covers it. Commits are named by their first twelve digits.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 28

   * - Finding
     - Case
     - Fix
     - Covered by
   * - E1
     - Our Liberty set no library defaults and no footprints, where the kit's sets ``default_max_fanout : 8``, ``default_max_transition``, ``default_max_capacitance``, ``default_fanout_load``, ``in_place_swap_mode : match_footprint`` and a ``cell_footprint`` on every cell. OpenROAD's clock tree synthesis takes its sink cluster size from the buffer's fanout limit, so it clustered 15 sinks per agstix_clkbuf_8 where the kit's limit gives 8, and no fanout check fired on our cells. With the old typical Liberty, OpenSTA's ``report_check_types -max_fanout`` printed nothing for agstix_clkbuf_8 driving nine agstix_inv_1 inputs.
     - ``agstix char`` reads the four defaults from the kit Liberty of the corner's process, voltage and temperature, stops where one is missing or garbled, and writes them with ``in_place_swap_mode : match_footprint``. The footprints follow the function in ``LOGIC`` of ``agstix/char.py``: ``inv`` and ``buf`` as in the kit, and ``clkbuf`` for the clock buffer, so that a resizer never puts a data buffer in its place.
     - ``tests/test_fanout.py``: on a Liberty written by ``library_text`` and on the built typical Liberty, OpenSTA 3.1.0 reports ``driver/X 8 9 (VIOLATED)`` at nine loads, nothing under ``-violators`` at eight and ``8 8 0 (MET)`` in the full report, and nothing at all without the defaults. ``tests/test_char.py`` holds each default to the kit's value and refuses a kit Liberty with one missing, repeated, garbled or at another corner. signoff liberty, arcs and logic pass on the rebuilt Liberty in CI.
   * - E2
     - Our CDL wrote each transistor as a subcircuit call (``xp_first ... sg13_lv_pmos w='1680n' ...``) under Hdl21's banner lines. The kit's KLayout LVS deck reads such lines as calls of undefined subcircuits, so a block that includes our CDL fails LVS. The kit's ``run_lvs.py`` on each built GDS with the old CDL reported "Netlists don't match" for all four cells.
     - ``netlist.cdl_text`` writes the view from the folded devices in the kit's form: a header line naming agstix and the cell table, ``.SUBCKT`` with the kit's port order, ``*.PININFO`` with inputs, outputs and then supplies as the kit lists them, and one M line per device with ``m``, ``w`` in um, ``l`` and ``ng``. ``read_cdl`` still reads X lines as well.
     - ``tests/test_netlist.py``: the device lines follow the token pattern and parameter order of the kit's sg13g2_buf_8, read from ``$PDK_ROOT``, the subcircuit and PININFO lines those of each cell's partner, every table cell reads back to its folded devices, and a device off the grid or without a parameter is refused. The kit's ``run_lvs.py`` reported "Netlists match" for all four cells with the new CDL at e64580dabaf8. signoff lvs and rebuilt pass in CI, and the faults ``stale_views`` and ``finger_width`` are still caught.
   * - E3
     - signoff's arcs check compares the sum of ``rise_power`` and ``fall_power``, and the hand checks at 300 fF could not tell the two apart, so a swap passed every check. agstix_inv_1's energies swapped at typ (rise -0.0002 pJ, fall 0.0038 pJ) passed the capacitance, cycle and edge checks. A first hand figure for the difference of the edges took every capacitance as if it ended on ground, and put agstix_buf_6 at 0.40 of it at typ (6.91 fJ against 17.26 fJ) and agstix_clkbuf_8 at 0.39, at a8b73417545a, because it left out the output PMOS's gate charge, which goes back to VDD as the inner node rises.
     - The hand model counts every capacitance at both of its terminals, each with the net at its far end, and each output edge takes the charge that VDD delivers into those terminals. The two edges still add up to the cycle figure. ``make check-edges`` (``agstix/edges.py``), part of ``make test``, sets each cell's ``rise_power`` less ``fall_power`` at 96.6 ps and N x 23.4 fF, where the crowbar shares of the two edges largely cancel, against the hand figure at typ and slow. It passes from 0.7 to 1.3 of the hand figure, the band of the capacitance check, so a factor of 2 either way fails, and a swap fails because it reverses the sign.
     - ``make check-edges`` at 5de564f8f59b gives ratios of 0.791, 0.782, 0.876 and 0.870 at typ and 0.782, 0.773, 0.861 and 0.852 at slow, for agstix_inv_1, agstix_inv_6, agstix_buf_6 and agstix_clkbuf_8. ``tests/test_edges.py`` plants a swap, a doubling and a halving on copies of the built Liberty and of case Liberty files, and each fails every cell at both corners; it also holds the band ends, the reference entry and the refusals of a missing or garbled Liberty, table or extraction. ``tests/test_handcheck.py`` holds each part's far terminal, the edges of a case inverter and buffer by hand, and the sum of the edges to the cycle figure.
   * - E4
     - The kit's cells put two or three contacts in each source and drain column of a 1.12 um finger, and ours put one in each P-row source column, because the P output bar took the room of the second. signoff's extraction holds no resistance, so the cost showed in no Liberty.
     - Each output bar stands just past the last contact that its row's supply columns can hold while it keeps twice M1.b from the input bar (``Template.source_contacts`` and ``output_bar``). The P bar moved from 2.63 um to 2.29 um, and a 1.12 um P finger now has two contacts in its supply column and three in its drain, a 0.74 um N finger one and two, as in sg13g2_inv_1. The N bar had no room to move. A to Y coupling rose from 0.85 to 0.87 of sg13g2_inv_1's for agstix_inv_1 and stayed at 0.50 of sg13g2_inv_8's per unit of drive for agstix_inv_6 (``reports/parasitics.md``).
     - ``tests/test_layout.py`` counts the contacts of every column in inv_1, inv_6 and a two-stage chain, and moves Cnt.a and Cnt.b to just inside and just past the limits of one and two supply contacts. The delays below are from Magic's extraction with ``parasitics = "rc"`` (``signoff/resistance.toml``) at the reference point, 96.6 ps and 140.4 fF, measured by ``agstix/resistance.py`` at 83b521e63764 on the layouts of 92ecc86df7af (before) and at 1897f1f3100d (after). At typ agstix_inv_6 went from 115.3 to 114.8 ps rising and stayed at 103.2 ps falling, and agstix_buf_6 from 165.3 to 164.7 ps rising and from 165.1 to 164.8 ps falling. At slow agstix_inv_6 went from 158.4 to 157.9 ps and 143.1 to 143.2 ps, and agstix_buf_6 from 238.3 to 237.6 ps and 239.4 to 239.0 ps. At 1897f1f3100d resistance added 0.8 % and 1.4 % to agstix_inv_6 at typ, against 0.6 % and 0.9 % for sg13g2_inv_8 at the same load, and 1.0 % and 1.1 % to agstix_buf_6, against 1.1 % and 1.2 % for sg13g2_buf_8. What remains of agstix_inv_6's falling share was not traced. ``reports/extraction.md`` gives the figures of the current cells from ``make extraction``.
   * - E5
     - Signal bars shorter or thinner than the platform's Via1 pad, 0.21 um by 0.29 um, passed every cell check, because the cells hold no Via1. In a draw of rule values (seed 20261221), V1.c lowered by 5 nm left every bar 0.20 um tall, and V1.a lowered by 10 nm also passed every drawn check. A via on such a bar would sit 175 nm from the supply straps, under M1.b.
     - ``make check-pins`` (``agstix/access.py``), part of ``make test``, reads the Via1 pads and the Metal1 spacing from the platform's technology LEF, the Metal2 tracks from its ``make_tracks.tcl`` and the site from the kit's cell LEF, never from our rule table. For every signal pin of every built LEF, at each of the seven offsets of the 0.42 um track grid against the 0.48 um sites, and mirrored, a whole pad must lie inside the pin on a track and keep the Metal1 spacing from all other metal.
     - ``tests/test_access.py``: an exact fit passes, a bar 5 nm short fails at its worst offset and its mirror, a pad within the spacing of a supply strap fails, distances are measured on the diagonal at corners, there are seven offsets, and a missing or garbled LEF, track or site file fails. Each of the three patches changes Metal1 in all four cells, compared layer by layer with KLayout's XOR against an unpatched build at 549b08be5baa. The faults ``via_enclosure`` (V1.c) and ``via_width`` (V1.a) are caught by ``make check-pins`` in signoff's faults check. A bar 10 nm short misses a track at one offset in seven only where it starts at 0.04 um modulo 0.06 um, and at the present sizes no bar of the four cells does, so ``via_endcap`` (V1.c1) plants no defect and stands in ``signoff/pending`` as a miss.

   * - E6
     - The 5 % clock spread was stated without its straight 96.6 ps input ramp, and in a chain of agstix_clkbuf_8 the two delays differ more.
     - The README and the clock row name the ramp and the chain.
     - A reading.

Findings of the new-user trial
------------------------------

A fresh clone with an empty HOME was tried as a new user would try it, and every plainly bad name, drive, kit, corner, folder and table row was refused with one line. The cases below were not. Each now ends with one line on stderr, a non-zero exit, no traceback and nothing half-written, and ``agstix`` prints its errors as ``agstix: error: ...``.

.. list-table::
   :header-rows: 1
   :widths: 6 32 34 28

   * - Finding
     - Case
     - Fix
     - Covered by
   * - N1
     - One SIGINT three seconds into ``agstix char`` let all 64 decks run on for 178 s, and the run then ended with a KeyboardInterrupt traceback. ``ngspice -b`` ignores SIGINT and finishes its deck, and the pool's ``with`` block waited for every queued deck.
     - ``spice.run_ngspice`` registers each ngspice it starts and starts none once stopping has begun. On an interrupt, ``char.run_jobs`` kills and reaps the running ngspice processes, cancels the queued decks and waits for the workers. Every command catches the interrupt and prints one line with exit 130, or 143 after SIGTERM, and ``agstix char`` adds that ``build/lib`` is unchanged, because the libraries are written only after the last deck.
     - ``tests/test_interrupt.py`` runs ``agstix char --jobs 2`` on 16 decks with a stand-in ngspice that ignores SIGINT and sleeps, and signals it once two decks have started: SIGINT to the process group, SIGINT to agstix alone, and SIGTERM. Each exits within 10 s with one line, no deck starts after the signal, no stand-in is left alive, and the libraries and ``timing.json`` keep their bytes. A real run on 64 decks at ``--jobs 2``, interrupted after 10 s, exited 130 in 0.30 s with both ngspice processes gone and both libraries unchanged.
   * - N2
     - ``agstix.synth`` accepted an inverter whose NMOS source was on VDD, and ``write_gds`` drew a layout with A shorted to VDD. Only ``lef()`` noticed. Swapping the two devices shorted A, VDD and VSS the same way.
     - ``synthesis.check_static_cmos`` runs in ``read_module`` before anything is folded. It groups the devices into stages through their non-supply source and drain nets, and refuses as miswired an NMOS terminal on VDD, a PMOS terminal on VSS, a device with source and drain on one net, a cell input on a source or drain, a stage without PMOS to VDD or NMOS to VSS, pull-up and pull-down networks that meet on more than one net, a gate on a net that no stage drives, an output that no stage drives and an input that drives no gate. Each message names the device and its nets.
     - ``tests/test_synthesis.py``: the NMOS source on VDD, the swapped devices both ways round, networks that meet on two nets, an undriven gate and six more miswirings are refused, and the four table cells, a NAND2 and an AOI21 module pass. The four table cells build the same CDL and LEF as the committed views, and the sweep's 31 cells the same GDS content.
   * - N3
     - With ``l: 130`` in the table, ``agstix build inv_6`` wrote a cell 782.88 um wide with 130 um gates and exited 0. ``wp: 6720``, inverter drives from 366 and buffer drives from 293 ended in a RecursionError from the stick step's two recursive searches.
     - ``agstix rules`` copies the kit's range for ``sg13_lv_nmos`` and ``sg13_lv_pmos`` from the PCells' technology parameters (``sg13g2_tech.json``) into a ``devices`` section of the rule table: fingers of 0.15 um to 10 um, lengths of 0.13 um to 10 um and at most 100 fingers. The kit's PCells hold each finger, not the whole device, to the width range, and its own sg13g2_inv_16 has 17.92 um of PMOS in 16 fingers. Table sizes outside the range are refused with a message that names micrometres, and module sizes after scaling by the drive and each folded finger are held to it as well. The stick step's searches use stacks of their own. A drive that needs more than 100 fingers is refused with the largest drive of its function that can be drawn, found by bisection, which is inv_110, buf_109 and clkbuf_103 from the current table.
     - ``tests/test_cli.py`` with seven case tables in ``tests/cases/library/``: ``l: 130``, ``wp: 6720``, a width 5 nm past each end of the range, a length 5 nm past each end and a small width in nanometres, and inv_110 against inv_111, buf_109 against buf_110, clkbuf_103 against clkbuf_104, inv_366 and buf_293. Each refusal exits 2 with one line and writes nothing. ``tests/test_stick.py`` folds a 600-column inverter and buffer, which failed with RecursionError before. ``tests/test_rules.py`` reads the ranges and refuses a missing or garbled one. inv_110, buf_109 and clkbuf_103 were drawn but not run through DRC or LVS.
   * - N4
     - After a width change in the table and ``agstix build inv_6``, ``agstix char inv_6`` characterised the extracted netlist of the older layout and exited 0, because nothing tied ``build/extracted/agstix_inv_6.spice`` to the GDS it came from.
     - ``agstix extract`` (``agstix/extract.py``) runs ``signoff extract`` through ``signoff/cell.toml`` on the GDS and CDL that ``agstix build`` wrote, and records the SHA-256 of that GDS in ``build/extracted/CELL.gds.sha256``. It drops the old record before it starts, so a failed extraction leaves none, and it refuses a GDS that changed while it ran. ``agstix char`` and ``agstix compare`` compare the record with the GDS as it is now before any deck runs, and refuse a missing, garbled or different one with the command that refreshes it, such as ``agstix extract agstix_inv_6``. Widths are not compared, because a folded device is one CDL line and several extracted fingers, and that is LVS's to judge. ``make extract`` now calls ``agstix extract``.
     - ``tests/test_extract.py``: a GDS changed by one byte is refused with ``agstix extract agstix_inv_1 --out FOLDER``, and ``characterise`` runs no deck; a record that is missing, empty, two lines long, not a digest or not text, a missing netlist and a missing GDS are each refused; a failed ``signoff extract`` (a stand-in that exits 3) leaves no record; a missing ``signoff`` and an unbuilt cell are refused. The four cells' netlists through ``signoff/cell.toml`` are byte for byte those of ``signoff/agstix.toml``.
   * - N5
     - A failed write of the slow Liberty deleted the good typical one, because ``files.write_together`` removed the files that it had already moved, which by then had replaced the earlier ones. ``agstix char --corners typ inv_1`` replaced the typical library with one that held agstix_inv_1 alone, and said nothing.
     - ``write_together`` keeps a hard link to every earlier file until all files are moved, and puts the earlier files back when a move fails or is interrupted. A run on some cells merges them into the library of each corner it runs. The new cell groups replace their old ones, the other cells are kept and named in one printed line, and the header comment names the command that wrote each cell. A library that cannot be read, comes from another corner or has other library attributes is refused before any deck runs. A run on every cell of the table writes each library afresh, and ``make views`` refuses a merged library, because CI writes each library whole.
     - ``tests/test_char.py``: a folder where the slow library goes and a move that fails, in both orders of the two libraries and with and without an earlier slow library, an interrupted move and a file that cannot be put back each keep the earlier bytes and leave no temporary file. Merging keeps and replaces cells, keeps the table's order whichever order the cells are named in, and refuses a garbled library, one that is not UTF-8, one at the other corner and ones with other defaults or templates, before any deck runs and with nothing written.
   * - N6
     - ``agstix char inv_5`` told the user to run ``signoff extract signoff/agstix.toml agstix_inv_5``, which fails with "inv_5 is not in library.cells and has no [[cell]] entry", because that configuration lists only the table's cells.
     - ``signoff/cell.toml`` names one cell through ``-D cell=NAME`` and takes its GDS and CDL from the build folder, so ``agstix extract`` serves any drive that ``agstix build`` drew. The message now names ``agstix extract agstix_inv_5``, with ``--out`` where the build folder is another. Netlists that other configurations write keep hints of their own, such as ``signoff/resistance.toml`` for ``make extraction``.
     - ``tests/test_extract.py`` builds agstix_inv_5, runs ``agstix char`` on it, takes the command from the end of its one error line, runs it, and reads the netlist that it wrote.
   * - N7
     - A new user could not tell how to call ``agstix`` (it lives in ``.venv/bin``), that Icarus Verilog needs ``-gspecify`` for the models' delays, or that ``signoff extract`` takes full cell names. ``agstix check`` printed argparse's list of commands. ``make all`` ran ``make views``, which rewrote the tracked ``reports/sweep.md`` with the clone's commit, so a fresh clone was dirty at once. The hand check took five numbers that had to be copied out of the Liberty by hand.
     - The README has a "First steps" part with the venv, a short path from the stick diagram to ``signoff run``, full names for signoff, and ``-gspecify`` in the Verilog section. ``agstix check`` stops with one line saying that checking is ``signoff run signoff/agstix.toml``; it runs nothing. ``make all`` is ``build`` and ``sweep`` only, every report target writes to ``build/reports/``, and ``make views`` copies those reports and the table's own views, after checking that each built Liberty holds exactly the table's cells. ``python -m agstix.handcheck --cell inv_1 --corner typ`` reads the input's rise and fall capacitance and ``rise_power`` and ``fall_power`` at 96.6 ps and the largest load of the power tables from ``build/lib`` (or ``--lib``), as ``make extraction`` already did.
     - ``tests/test_extract.py``: ``agstix check`` with and without arguments exits 2 with one line. ``tests/test_handcheck.py``: the five figures are read from a case Liberty in farads and joules, the largest load is taken from the table's index, and a Liberty without ``rise_capacitance``, a missing one and a garbled one stop the command with one line. A fresh clone of c0ff18f36e3c stayed clean, with nothing in ``git status --short``, after ``.ci/run`` and a following ``make all``.

The finger-width fault in drc
-----------------------------

signoff's faults check runs only lvs on the copy that holds the ``finger_width`` fault, so its report says nothing about drc. The drawn checks were therefore run on a patched copy of commit 0ada902f9031 on 2026-12-21:

.. code-block:: sh

   git archive HEAD | tar -x -C /tmp/fwcopy
   cd /tmp/fwcopy
   patch -p1 < tests/faults/finger_width.patch
   make cells
   agstix stick buf --drive 6 --show
   signoff run signoff/agstix.toml --only drc,lvs -v

The stick diagram showed the fifth of the eight output PMOS fingers at 1.115 um and the others at 1.215 um. signoff printed, among the lines of the other cells:

.. code-block:: text

   FAIL  lvs          7 of 8 items passed, 1 s
           fail agstix_buf_6: Mp_output is sg13_lv_pmos W=9.72 L=0.13 in the schematic and W=9.62 L=0.13 in the layout
   PASS  drc          4 of 4 items passed, 11 s
           pass agstix_buf_6: no violation
   SIGNOFF FAIL agstix (not signed off): 1 passed; failed: lvs; not run: lock, abutment, pex, lef, original, routed, logic, liberty, arcs, spec, rebuilt, goals, faults

The narrowed finger is drawn with the Activ step of finding B4 on both its sides, and the kit's deck finds no violation in it. The shrink of 100 nm is 1.03 % of the schematic's 9.72 um. One 5 nm step less, 95 nm, is 0.98 %, which is under the 1 % that signoff's lvs allows by its help text. That smaller shrink was not run.
