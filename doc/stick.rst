Stick files
===========

Each cell's layout comes from a stick file, ``cells/CELL/CELL.stick``. The compiler ``python -m yokedrail.stick`` turns it into klayout.db polygons on the kit's layers and writes GDS and LEF. It takes every width, spacing and enclosure from the kit's rule table (``sg13g2_tech_default.json``, read from ``$PDK_ROOT`` at run time) and the template bands from ``template/template.toml``. It never reads a kit cell.

Example
-------

The inverter::

    cell yo_inv_x1 sites 3

    # DEVICES
    column a gate A at s1 contact t6
    row n nmos bottom 0.6 width 0.8 nets VSS a Y
    row p pmos bottom 3.32 width 1.8 nets VDD a Y

    # WIRING
    wire A s1,t5 s1,t7
    wire Y 1.135,1.0 1.135,4.2

    # PINS
    pin A input s1,t6
    pin Y output s2,t6

One poly column with gate net A crosses both rows. Each row is one piece of diffusion whose nets alternate with the columns that cross it, left to right. The VSS and VDD pieces get contacts and a Metal1 bar to their rail. The two Y pieces get contacts, and a wire joins their bars.

Statements
----------

Lengths are in um and must lie on the kit's 5 nm grid. An x may be written ``sK``, the Metal2 track at 0.24 + 0.48 K um, and a y may be written ``tK``, the Metal1 track at 0.42 K um. A ``#`` starts a comment.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Statement
     - Meaning
   * - ``cell NAME sites N [height 2]``
     - The first statement. The width is N sites. Height 2 is the double-height cell with rails VSS, VDD and VSS.
   * - ``column NAME gate NET at X [contact Y ...]``
     - A vertical poly column of the template's device length. It spans every row that names it, with the Gat.c end cap, and reaches each gate contact at Y.
   * - ``row NAME nmos|pmos bottom Y width W nets NET COLUMN NET ...``
     - One piece of diffusion, which must lie inside the template band of its kind. A net used anywhere else in the cell gets a stack of contacts and a Metal1 bar. A net used only here, the node between two series devices, gets none. A VSS piece of an NMOS row and a VDD piece of a PMOS row have their bar run on to the rail. A VDD piece of an NMOS row or a VSS piece of a PMOS row gets only its bar, since a bar across the other band would cut every wire between the rows, and the cell joins it to its rail with a strap.
   * - ``wire NET X,Y X,Y ... [width W]``
     - A Metal1 path of horizontal and vertical segments, 0.20 um wide unless stated. It has two points or more, and it lies inside the cell, its width included.
   * - ``wire2 NET X,Y X,Y ... [width W]`` and ``via1 NET X,Y``
     - Metal2 and Via1, only where a cell needs a strap. The router owns Metal2 elsewhere. The kit's rule table has no Metal2 endcap rule for Via1, so a via must sit on a wire2 of its net that encloses it by Mn.c, and each piece of Metal2 must carry a via of its net. A wire 0.30 um wide that ends at the via meets the kit's M2.c1, and ``tests/test_stick.py`` runs the kit's decks on such a strap.
   * - ``pin NET input|output|inout X,Y``
     - A signal pin. The point must be a Metal2 track crossing on Metal1 tracks 2 to 16, or 20 to 34 in the upper row of a double-height cell, and must lie on the net's Metal1. All Metal1 of the net becomes the pin in LEF and GDS.
   * - ``label NET X,Y``
     - A text on Metal1 that names an inner net in GDS, so that the extracted netlist keeps the name for probes. The point must lie on the net's Metal1. The net stays under OBS in LEF.
   * - ``tie VDD`` or ``tie VSS``
     - An NWell tie under VDD or a substrate tie under VSS, for tap cells. The tie keeps the largest of NW.e1, TGO.a and half Act.b from each side and has its contacts on site edges.

The compiler draws the rails, the NWell and pSD bands, ThickGateOx over the whole cell and the prBoundary. Every other Metal1 and Metal2 shape, and every Via1, goes under OBS in LEF, so that the router keeps its own vias clear of ours. VDD and VSS are pins with SHAPE ABUTMENT, and each rail gets a label, since the two VSS rails of a double-height cell meet only in the row above.

Errors
------

The compiler builds every cell in memory first. Any error stops it with the file and line and writes no file. It rejects

* a file that is not text, a garbled line, an unknown statement or keyword, or a value given twice,
* two stick files that draw the same cell,
* a coordinate or width off the grid, and a wire with one point or a repeated point,
* a row outside its band, below Act.a, or too narrow for its contacts (Cnt.a plus twice Cnt.c),
* two columns closer than the contacted poly pitch (length plus twice Cnt.f plus Cnt.a) where a contact lies between them, or closer than the length plus the larger of Gat.b and Gat.b1 where none does,
* diffusion or poly too close to the cell edge for the neighbour (Act.b and Gat.b halved),
* two rows whose diffusion meets, poly of two columns of different nets that meets, and a column whose poly crosses a row that does not name it,
* a wire outside the cell, and Metal1 or Metal2 of two nets that touch,
* a wire, via, pin or column on a net that no device uses: no row names it and no column of a row carries it,
* a pin off the Metal2 track crossings on the template's pin tracks, off its net's Metal1, or on a net with no Metal1,
* a label off its net's Metal1, on a rail or a pin, or given twice,
* a Via1 without a wire2 of its net enclosing it by Mn.c, and Metal2 that carries no Via1 of its net,
* a tie in a cell too narrow for a contact on a site edge, or whose diffusion would come closer than Act.b to the tie of a neighbouring row on the shared rail,
* a rule name that the rule table lacks, a missing rule table, and a kit that is not installed under ``$PDK_ROOT``,
* a template that the template reader refuses, and a template band that breaks a rule under ThickGateOx.

The kit's DRC decks judge everything else.
