Row template
============

Every yokedrail cell sits on one row template. The numbers live in ``template/template.toml``. The stick compiler reads them, together with the kit's rule table, and stops with an error when a template band breaks a rule for devices under ThickGateOx. ``template/yo_site.lef`` and ``template/tracks.tcl`` are generated from the same file by ``python -m yokedrail.template``. The reader refuses a missing key, a value of the wrong type, a length or pitch that is not above zero, a negative offset or track, and a band whose bottom is not below its top, each with the key's line.

Choices
-------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Item
     - Choice
     - Reason
   * - Site
     - ``yo_site``, 0.48 um wide, CLASS CORE, SYMMETRY Y
     - One Metal2 pitch, so every Metal2 track crosses every cell at the same offset.
   * - Cell height
     - 7.56 um, 18 Metal1 tracks of 0.42 um
     - Three device rows fit, an NMOS tree, a cross-coupled PMOS pair and a mirror PMOS pair. yo_cvsl_and2 shows it (below).
   * - Double height
     - 15.12 um, rails VSS, VDD and VSS
     - The current sensor yo_cscd. The upper half is the lower half flipped, so it sits on an even row of a flipped-row block.
   * - Rails
     - Metal1, 0.44 um wide, centred on the top edge (VDD) and the bottom edge (VSS)
     - Flipped rows share rails. The width is that of the kit's own cells.
   * - Pin tracks
     - Metal1 tracks 2 to 16, on Metal2 crossings at x = 0.24 + 0.48 k
     - Each signal pin covers at least one crossing, where the router drops a Via1. Tracks 1 and 17 lie too close to a rail for a minimum wire, which leaves 15 tracks.
   * - Routing tracks
     - Metal1 horizontal, offset 0, pitch 0.42. Metal2 vertical, offset 0.24, pitch 0.48. Upper layers as the flow's technology LEF
     - The platform's ``make_tracks.tcl`` swaps the Metal1 and Metal2 pitches, so the flow sources ``template/tracks.tcl`` instead and never the platform file.
   * - Wire width
     - 0.20 um on Metal1
     - Leaves 0.22 um between wires on neighbouring tracks, above M1.b.
   * - NMOS band
     - 0.60 um to 2.08 um
     - A tie's pSD on a shared VSS rail stays pSD.j1 away from every NMOS gate of either row.
   * - NWell
     - One band from 2.70 um to 0.77 um past the top edge
     - NW.d1 and NW.c1 (0.62 um each under ThickGateOx) separate it from both device bands. Past the top it encloses the NWell tie of yo_tap by NW.e1, and flipped rows merge their wells across the shared VDD rail.
   * - PMOS band
     - 3.32 um to 6.80 um
     - Enclosed by the pSD band by pSD.i1.
   * - pSD
     - One band from 2.70 um to 7.20 um in every cell, tap and fill included
     - Fixed edges leave no slivers between abutted cells. The top stays Cnt.g1 clear of the NWell tie contacts.
   * - ThickGateOx
     - The whole cell width, 0.48 um past the top and bottom edges
     - Abutted cells merge into one region, so TGO.e and TGO.f hold. Past the edges it covers the ties on the rails by TGO.a.
   * - Device length
     - 0.45 um for every transistor
     - Every poly column has the same pitch, and 0.45 um is the 3.3 V NMOS minimum (Gat.a3).
   * - Taps
     - Cells are tapless. ``yo_tap`` carries a substrate tie under VSS and an NWell tie under VDD
     - See below.
   * - Fill
     - ``yo_fill``, one site with the rails, the NWell and pSD bands and ThickGateOx
     - Gaps keep every band continuous. We draw the rails in the fill too, so a row's rails stay whole where the power grid has no followpin.

Taps
----

yo_tap is four sites wide. Its ties stop NW.e1 (0.62 um) short of its sides, so a tap can end a row with no other cell beside it. Tie contacts sit on site edges. Two taps in rows that share a rail then meet contact on contact, or stay whole sites apart, and the tie length keeps Act.b between ties of the two rows. The compiler checks both.

LU.a and LU.b allow 20 um from any device to a tie of its well. We place taps every 36 um in each row, so no device lies more than 18 um from a tie in its own row. The sensor carries its own ties and needs no gap in the checkerboard. The block flow removes the taps that the sensor covers once it is placed.

Evidence
--------

* ``tests/test_template.py`` reads the kit's technology LEF, ``template/yo_site.lef`` and our cell LEFs in OpenROAD, floorplans on yo_site, sources ``template/tracks.tcl`` and checks the row height, the site width and the Metal1 and Metal2 pitch and offset.
* The same test places a dummy cell of double height with single-height cells and reads the rails that the power grid draws. OpenROAD's detailed placer moves a double-height cell to the nearest row of either parity, so from a start nearer an odd row its VSS-VDD-VSS rails meet VDD-VSS-VDD, and check_placement passes all the same. The test keeps these planted cases, from both sides of an odd row and with the cell fixed on one, and its rail check must catch each.
* We cannot leave the choice to the detailed placer. After global placement, the block flow's ``place_double_height`` (``flow/double_height.tcl``) moves each double-height instance to the nearest site of an R0 row that has an MX row above it, and fixes it there. Cells carry VSS at their bottom edge, so R0 rows have VSS at the bottom. The test checks this in every cell LEF and in the rails of the power grid.
* The test runs ``place_double_height`` on the sensor's own LEF from an odd row and from starts just past each boundary: just nearer an odd row than an even one, from below and from above, either side of the middle between two R0 rows and between two sites, and either side of the last site that keeps the sensor inside the core. A cell three rows high, rows with no R0 and MX pair, and a pair one site narrower than the sensor stop the flow with an error.
* The abutment array ``yo_abut_array`` holds two rows of yo_inv_x1, yo_tap and yo_fill flipped onto a shared VDD rail. Sign-off lists it as a cell of its own, so the kit's DRC judges it.
* ``tests/test_cvsl_rows.py`` compiles yo_cvsl_and2, with the mirror pair across the top, the cross-coupled pair below it and straight vertical NMOS gates near ground, checks its three device rows and runs the kit's DRC decks on it between two taps. Sign-off also lists the cell, and its drawn checks pass.
