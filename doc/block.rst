The routed block
================

The block is where the library is tried the way a user will use it: cells placed freely in rows of ``mcml_site``, their rails and VN track joined by abutment, and their pair pins reached by OpenROAD's router.
``signoff run`` judges it in its ``routed`` check, which runs the kit's DRC and LVS on the block's GDS and checks that it uses every drawn row cell as now drawn.

``make block`` builds it from source in three steps, all under ``build/block/``.

.. list-table::
   :header-rows: 1

   * - step
     - file
     - output
   * - netlist
     - ``block/netlist.tcl``
     - ``mcml_block.v``, from the drawn row cells of ``signoff/sg13g2_mcml.toml``
   * - place and route
     - ``block/pnr.tcl`` with ``block/placement.tcl``, in OpenROAD
     - ``mcml_block.odb`` and ``mcml_block.def``
   * - GDS
     - ``block/gds.py``, in KLayout
     - ``mcml_block.gds``: the routed DEF, with each cell's GDS in place of its LEF abstract

OpenROAD reads the kit's technology LEF, the committed ``lef/mcml_site.lef`` and cell LEF, and the committed Liberty of the typical corner, so the block tries the views that users get.
OpenROAD only warns when a cell's LEF and Liberty pins differ (ORD-2001, ORD-2002), so ``make block`` searches the log for those warnings and stops on them.

Netlist
-------

The signal runs through every drawn row cell in the order of the configuration, pair to pair (Y to A, Y_N to A_N).
A cell takes the same pair on each of its input pairs.
The generator holds, for each cell it knows, its input pairs, its output pair and how many copies go into the block, and it stops with the cell's name when the configuration lists one it does not know.
Today the only row cell is mcml_buf_1, so the block is a chain of 12 buffers.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - net
   * - A, A_N
     - input
     - the first cell's input pair, on the left edge
   * - Y, Y_N
     - output
     - the last cell's output pair, on the right edge
   * - VN
     - input
     - every tail and shifter sink; its own Metal4 strap with a pin on the top edge
   * - VDD, VSS
     - supply
     - the rails, each with a Metal4 strap and a pin on the top edge

VN is a port until mcml_bias is drawn; then it will come from an mcml_bias inside the block.

Floorplan and placement
-----------------------

The core has three rows, R0 and MX alternating, so that neighbouring rows share a rail.
Its width is the cells' total width over three rows at 80% utilisation, and a margin of 4.80 µm left and right and 2.52 µm above and below holds the pins.
The rows are made with ``odb::dbRow_create`` because ``initialize_floorplan`` snaps the core to whole row heights and overfills it.

Global and detailed placement choose every cell's site.
Global placement runs on an 8 × 8 bin grid.
With its own choice of 2 × 2 bins for twelve cells it stopped at iteration 0 with every cell at the core's centre, and detailed placement then failed to legalise one cell in 2 of 19 runs (DPL-0036).

No filler is drawn yet, so no gap may stay between two cells of a row.
A gap of one or two sites breaks the kit's rules between the two frames: one site leaves 0.18 µm between the ring diffusions (Act.b, 0.21) and two sites leave 0.18 µm between the NWells (NW.b, 0.62).
A wider gap ends the ring strip on a rail line that two rows share, and a cell of the other row whose edge lies one or two sites from that end breaks the same rules between rows; the first spread placement did exactly that (Act.b at x = 21.36 µm on the line between rows 0 and 1).
After detailed placement, ``close_gaps`` therefore slides the rest of each row left until its cells touch.
The rows keep their own first sites, so their cells still sit offset from each other.

``offset_cells`` counts the cells whose left edge meets no left edge of the cells under them.
The run fails when there are none, because then every row lines up cell for cell and the ring lines that two rows share are never tried with cells that start at different sites (doc/frame.rst).

Supplies and VN
---------------

VDD, VSS and VN are special nets, and the router leaves them alone.
Each row's rails get a 0.44 µm Metal1 wire and each row's VN track a 0.30 µm Metal2 wire over the cells' own, full length, so a gap between cells stays joined.
One vertical Metal4 strap, 1.20 µm wide, is drawn for each of VSS, VN and VDD near the middle of the core, 3.60 µm apart.
Each strap reaches its rails or VN tracks through stacks of two cuts a level.
The Metal2 and Metal3 pads of a stack are 0.80 by 0.29 µm, so that a pad on a rail keeps Metal2 spacing to the VN track 0.41 µm away and still meets M2.d.
VN never touches a rail.

Routing
-------

Signals are routed on Metal2 to Metal5.
The global router gives up after 50 congestion iterations and the detailed router after 16, and the run fails if any overflow or violation is left.

Figures
-------

From ``make block`` (``build/block/pnr.log``), with the placement above:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells
     - 12 mcml_buf_1
   * - rows
     - 3
   * - core
     - 67.20 × 55.44 µm, 3725.6 µm²
   * - die
     - 76.80 × 60.48 µm
   * - utilisation
     - 80.0%
   * - cells offset from the row below
     - 8
   * - cells slid left to close gaps
     - 9
   * - signal wire length
     - 489.6 µm
   * - routing violations after detailed routing
     - 0

The utilisation is the cells' area over the core's, 12 · 248.37 µm² against 3725.6 µm², and global placement reports the same 80.0%.
The wire length is the sum of ``report_wire_length`` over the 26 signal nets; the detailed router's own total for the same run is 482 µm.
The first placement of the block, with every cell started at the core's centre, gave 941.1 µm.

``signoff run`` passes ``routed`` on this block: the kit's DRC finds no violation, and LVS matches its 216 devices.
The planted fault ``ring_contacts_per_cell`` gives the shared ring lines Magic's own contact array again, and the block's DRC then finds 610 errors on those lines (CntB.a1, CntB.b, CntB.b2 and Cnt.b), while the lone cell and the abutment array stay clean.

Workarounds in the OpenROAD script
----------------------------------

.. list-table::
   :header-rows: 1

   * - step
     - what we do
     - why
   * - floorplan
     - rows by ``odb::dbRow_create`` and ``setCoreArea``, die at 0,0
     - ``initialize_floorplan`` snaps the core edge to whole rows (IFP-0028, then GPL-0301)
   * - pins
     - ``place_pins`` with no ``-random_seed``
     - with that option this OpenROAD warns that it is obsolete (PPL-0113) and places no pin at all
   * - supplies and VN
     - special wires and vias written with ``odb``, VN marked special
     - an ordinary VN is routed as a signal; rows with gaps need the rails and VN joined over the gaps
   * - global placement
     - ``-bin_grid_count 8``
     - with its own 2 × 2 bins it leaves every cell at the centre and detailed placement fails now and then (DPL-0036)
   * - gaps
     - every gap in a row closed after detailed placement
     - no filler is drawn yet (``unbuilt:cell:mcml_fill_1`` and the other fillers on the pending list)
   * - Liberty
     - ``read_liberty`` of the typical corner, and ``make block`` stops on ORD-2001 or ORD-2002
     - OpenROAD only warns when a cell's LEF and Liberty pins differ
   * - wire length
     - ``report_wire_length -file``, read back
     - ``dbWire getLength`` returns an unusable pointer in this build's Tcl
   * - GDS
     - KLayout's DEF reader with absolute LEF paths
     - with relative paths it looks beside the DEF, finds no macro and places dummy cells, which misplaces every flipped cell
