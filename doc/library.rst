=============
pindo library
=============

1 Library
---------

pindo is a radiation-tolerant library of footed and unfooted domino cells for
the IHP SG13G2 PDK. The cells follow the Clock Logic (CL) domino method of
*Clock Logic Domino Circuits for High-Speed and Energy Efficient
Microprocessor Pipelines*, re-sized for 1.2 V on sg13_lv_nmos and
sg13_lv_pmos devices with L = 0.13 um. Every device on a dynamic node is
enclosed by a guard ring and kept at a wide spacing from other diffusion.
The cells sit in the kit's 3.78 um rows on the 0.48 um CoreSite and abut
sg13g2_stdcell cells.

The library is specified at the corners in the table below. tt and ss are the
sign-off corners and carry Liberty. ff and fh are run only by the project's
own benches in ``make check`` and never appear in sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Use
     - Liberty
   * - tt
     - mos_tt
     - 1.20 V
     - 25 °C
     - sign-off
     - lib/pindo_tt_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 °C
     - sign-off
     - lib/pindo_ss_1p08V_125C.lib
   * - ff
     - mos_ff
     - 1.32 V
     - −40 °C
     - own race and precharge benches
     - none
   * - fh
     - mos_ff
     - 1.32 V
     - 125 °C
     - own hold bench (worst leakage)
     - none

Both Liberty files are written by the project's characteriser from ngspice
runs on the extracted netlists (section 5).

2 Cells
-------

Release 1 contains the cells in the table below. Every cell has one dynamic
node (``dyn``), a high-skewed output inverter and a PMOS half keeper whose
gate is driven by the output. A footed cell precharges while CLK is low and
evaluates while CLK is high. The unfooted pindo_domao21u_1 has no clocked foot
and precharges only while CLK and CLK2 are both low.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function while evaluating
     - Clock pins
     - Nearest kit cell
     - Status
   * - pindo_dombuf_1
     - X = A
     - CLK
     - sg13g2_buf_1
     - drawn, characterised and benched, every check of its own passes (section 8)
   * - pindo_domor2_1
     - X = A + B
     - CLK
     - sg13g2_or2_1
     - drawn, characterised and benched, every check of its own passes (section 8)
   * - pindo_domand2_1
     - X = A·B
     - CLK
     - sg13g2_and2_1
     - drawn, characterised and benched, every check of its own passes (section 8)
   * - pindo_domao21_1
     - X = B1 + A1·A2
     - CLK
     - sg13g2_a21o_1
     - drawn, characterised and benched, every check of its own passes (section 8)
   * - pindo_domao21u_1
     - X = B1 + A1·A2
     - CLK, CLK2
     - sg13g2_a21o_1
     - drawn, characterised and benched, every check of its own passes. signoff
       cannot simulate its precharge arcs, which the project re-checks
       (section 5)
   * - pindo_domao22_1
     - X = A1·A2 + B1·B2
     - CLK
     - sg13g2_a22oi_1
     - drawn, characterised and benched, every check of its own passes (section 8)

The carry-merge cells use the kit's pin names, so the Han-Carlson merge
G = Gh + Ph·Gl maps to B1 = Gh, A1 = Ph and A2 = Gl. pindo_domao22_1 also
precharges its internal stack nodes against charge sharing. An evaluated high
output is held when the inputs fall while CLK is still high, for the 20 ns
that part high of the hold bench checks (section 6.1). The held state is
dynamic, because ``dyn`` then floats low under the half keeper and leakage
charges it. It is lost when CLK, or CLK2 in the hold state of
pindo_domao21u_1 (CLK low, CLK2 high), stays high much longer, as with a
stopped or slow clock. At fh it does not last the 1 us for which part low of
the hold bench keeps CLK high. The Verilog models keep the state without a
time limit.

Release 2 adds the CL-domino clocking variants (AND-evaluate and
OR-precharge), full keepers, the 5:1 domino shifter multiplexer and the PSUM
and SUM cells.

3 Physical design
-----------------

3.1 Row template
~~~~~~~~~~~~~~~~

Every cell copies the kit's row template, read from sg13g2_inv_1 and
sg13g2_a21o_1, as listed in the table below. Coordinates are in um from the
lower left corner of the prBoundary.

.. list-table::
   :header-rows: 1

   * - Feature
     - Layer
     - Extent
   * - Cell outline
     - prBoundary (189/4)
     - height 3.78, width a multiple of 0.48
   * - VSS rail
     - Metal1 (8/0), pin 8/2
     - y −0.22 to 0.22, full width
   * - VDD rail
     - Metal1 (8/0), pin 8/2
     - y 3.56 to 4.00, full width
   * - Substrate tie strip
     - Activ (1/0) under pSD (14/0)
     - Activ y −0.15 to 0.15, pSD y −0.18 to 0.18 and 0.07 past each side
   * - Well tie strip
     - Activ (1/0), no pSD
     - y 3.63 to 3.93
   * - Tie contacts
     - Cont (6/0), 0.16 square
     - x = 0.16 + 0.48·k on both strips
   * - NWell
     - NWell (31/0)
     - y 1.75 to 4.17, 0.24 past each side
   * - PMOS implant
     - pSD (14/0)
     - y 1.76 to 3.60, 0.07 past each side, cut back around every n+ ring
   * - Pins
     - Metal1 pin (8/2) shape and label
     - every port, in the top cell, and a plain text label (8/25) on ``dyn``
       and on every other inner net (``foot``, ``n1``, ``p1``)

Every cell carries its own well and substrate ties in the two strips, because
the kit has no tap cell.

3.2 Hardening
~~~~~~~~~~~~~

Every device whose drain is ``dyn`` is enclosed by a guard ring. NMOS devices
get a p+ ring (Activ under pSD) tied to VSS, and PMOS devices get an n+ ring
(Activ in NWell) tied to VDD. The substrate tie strip closes the p+ ring at
the bottom and the well tie strip closes the n+ ring at the top. Ring
contacts are drawn at 0.48 um pitch on the ring centre line, with a Metal1
strip over them that joins the rail. Poly never crosses a ring, so gates
inside a ring are contacted beside their channel, on poly bars above or below
the island. The devices that drain on ``dyn`` share one Activ island per
ring, because HR.S keeps every other island 0.60 um from a ``dyn`` island.
In the n+ ring the two precharge fingers and the keeper form one island of
four columns (VDD, CLK, dyn, CLK, VDD, X, dyn), centred on one line. The
keeper is narrower than the precharge fingers (0.30 against 0.38 um), so the
Activ steps down 0.12 um past the shared VDD column, exactly Gat.d (0.07 um)
from the keeper's poly. The contact on that column keeps Cnt.c to the step's
corner (0.08 um, Euclidean).

The kit's implant rules bind hard inside a ring. pSD.j (pSD 0.30 um from an
NFET gate) and pSD.i (pSD 0.30 um around a PFET gate) apply at the top and
bottom edges of each channel, so under the template's NWell edge at
y = 1.75 um one NMOS finger is at most 0.40 um wide (design review, R9). That
stack lost against the 0.30 um keeper (design review, N2). The NWell edge is
therefore raised to y = 2.05 um over the rings and kept at 1.75 um at both
cell sides. The p+ ring then holds a 0.70 um finger and the n+ ring a 0.38 um
finger. The pSD of the p+ ring runs up into the PMOS implant to avoid a
pSD.b gap (design review, N1). pindo_domao21u_1 keeps the template edge over
its rings for its series precharge PMOS (section 3.8).

The ring contacts leave no room for a Metal1 wire between them, so signals
cross a ring on short Metal2 jumpers with Via1 at both ends (design review,
C1).

The LEF (CLASS CORE, SITE CoreSite, SYMMETRY X Y, rails as ``SHAPE
ABUTMENT``) is written from the final layout. It holds every Metal1, Via1 and
Metal2 shape of the cell once, under a pin or under OBS as listed in the
table below.

.. list-table::
   :header-rows: 1

   * - Layer
     - Under the pin's PORT
     - Under OBS
   * - Metal1
     - the pin shapes (8/2) as drawn
     - every other Metal1 shape
   * - Via1
     - every cut on the pin's net
     - every cut on an inner net (``dyn``, ``foot``, ``n1``, ``p1``)
   * - Metal2
     - every shape on the pin's net, jumpers included
     - every shape on an inner net

A router can then keep V1.b from the cell's own cuts and reach a pin over
that pin's own jumper, and it never routes another net over a ring crossing. The
net of each Via1 and Metal2 shape is found by connectivity from the labels,
so every inner net that carries Via1 or Metal2 has a plain text label (8/25),
and the LEF writer refuses a shape on an unlabelled net.

No pin's Metal1 lies under Metal2 of another net, because a router that
reaches the pin from Metal2 would meet the jumper there. The generator
refuses a cell that breaks this rule. Where a jumper of another net crosses
the line of a pin, the pin stops 0.355 um below the jumper's centre line
(half a via's Metal2 and M2.b), which leaves room for a router's Via1 at the
pin's end. This shortens A of pindo_domor2_1 and B of pindo_domand2_1 to
y = 2.88 um, below the CLK jumper (design review, N8).

3.3 Hardening rules
~~~~~~~~~~~~~~~~~~~

The project's own rules are listed in the table below. They are recorded in
rules/hardening.toml and checked by rules/hardening_deck.py beside the kit's
DRC deck. The deck finds ``dyn`` by connectivity from its text label in the
layout, never from coordinates handed over by the generator. Each rule gets
a test layout just inside and just past its value in tests/cases/.

.. list-table::
   :header-rows: 1

   * - Rule
     - Meaning
     - Value
     - Status
   * - HR.W
     - guard ring Activ width
     - ≥ 0.30 um
     - rule deck not built yet
   * - HR.C
     - ring closed around every ``dyn`` diffusion
     - no gap
     - rule deck not built yet
   * - HR.P
     - tie contact pitch along the ring, centre to centre (drawn at 0.48 um)
     - ≤ 0.60 um
     - rule deck not built yet
   * - HR.T
     - ring contacts reach their rail on Metal1 (p+ to VSS, n+ to VDD)
     - connected
     - rule deck not built yet
   * - HR.S
     - Activ island holding ``dyn`` diffusion to any other Activ island, ring
       excluded (the source across a ``dyn`` device's own gate lies in the
       same island)
     - ≥ 0.60 um
     - rule deck not built yet; until then pindo.layout.islands checks it
       on every built cell in the tests
   * - HR.N
     - ``dyn`` diffusion to the NWell edge (NMOS) or to the well edge (PMOS)
     - ≥ 0.50 um
     - rule deck not built yet

3.4 pindo_dombuf_1
~~~~~~~~~~~~~~~~~~

pindo_dombuf_1 is 6.72 um wide (14 sites), against 1.92 um for
sg13g2_buf_1. The two rings sit on the left and the output inverter on the
right. Its devices are listed in the table below, from
cells/pindo_dombuf_1/pindo_dombuf_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 0.76/0.13
     - 2
     - dyn, CLK, VDD
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MN0
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, A, foot
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - foot, CLK, VSS
     - p+ ring
   * - MP2
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN2
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

The keeper keeps the 0.30/0.13 um of section 2.1 of the pindo
specification, chosen for the critical charge. The other widths were set by
the fmax bench and the evaluate delay of section 6. The first drawing (a
0.30 um precharge PMOS, 0.70 um single-finger stack, 1.12/0.28 um output
inverter) reached 1.85 GHz at tt, below the 2.0 GHz row, with X falling
through the 0.28 um output NMOS as the slowest window. Its evaluate delay of
113 ps was also slower than sg13g2_buf_1.

The stack is one Activ island of five columns (foot, VSS, foot, dyn, foot),
so ``dyn`` has a single drain column between the two A fingers. The three
foot columns are strapped on Metal2, because the full 0.70 um fingers leave
no room for a Metal1 strap under the ring's top bar. The precharge PMOS and
the keeper share one island in the n+ ring (section 3.2). The output PMOS
fingers reach below the raised NWell edge, and NW.c (0.31 um from P+ Activ,
measured across the corner of the recess) sets the cell width. The A pin
stops at y = 1.45 um, below the ``dyn`` jumper to the inverter, to keep
coupling onto ``dyn`` low.

3.5 pindo_domor2_1
~~~~~~~~~~~~~~~~~~

pindo_domor2_1 is 7.68 um wide (16 sites), against 2.40 um for
sg13g2_or2_1. Its devices are listed in the table below, from
cells/pindo_domor2_1/pindo_domor2_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 0.76/0.13
     - 2
     - dyn, CLK, VDD
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MN0
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, A, foot
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, B, foot
     - p+ ring
   * - MN2
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - foot, CLK, VSS
     - outside
   * - MP2
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN3
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

Only devices that drain on ``dyn`` sit inside a ring. A and B share the
buffer's five-column island in the p+ ring (foot, dyn, foot, dyn, foot), with
A's gates contacted left of the island and B's right of it. The foot has
0.96 um fingers, wider than the ring holds, so it stands outside the rings at
the left edge, where an NMOS finger may reach NW.d below the template NWell.
Its foot columns join the island's on one Metal2 strap. The CLK and A pins
stand above the foot device, because no pin track fits beside it. The
precharge stage and the output inverter are the buffer's. The widths come
from fmax runs on schematic netlists of the sizes (not part of CI), in which
a 1.40 um and a 2.10 um foot gave the same fmax at tt (2.97 and 2.98 GHz) and
the wider one a 7 ps shorter evaluate delay (73 against 80 ps). The drawn
foot is two 0.96 um fingers, the widest that fit outside the rings.

3.6 pindo_domand2_1
~~~~~~~~~~~~~~~~~~~

pindo_domand2_1 is 8.64 um wide (18 sites), against 2.40 um for
sg13g2_and2_1. Its devices are listed in the table below, from
cells/pindo_domand2_1/pindo_domand2_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 0.76/0.13
     - 2
     - dyn, CLK, VDD
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MN0
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, A, n1
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - n1, B, foot
     - outside
   * - MN2
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - foot, CLK, VSS
     - outside
   * - MP2
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN3
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

Only A drains on ``dyn``, so the p+ ring holds one three-column island
(n1, dyn, n1) and B and the foot form one island outside the rings (foot,
VSS, foot, n1, foot). The stack of three is tapered and widened: B and the
foot are 1.92 um against A's 1.40 um. In the same schematic fmax runs,
widening B and the foot to 2.10 um cut the evaluate delay at tt from 99 to
86 ps against three 1.40 um devices, at the same fmax (3.02 GHz). Two
0.96 um fingers, the widest that fit outside the rings, give 1.92 um. n1 is
one straight Metal2 wire from B's drain column into the ring, kept short
because it shares charge with ``dyn`` when A rises and B stays low
(design review, N5). The CLK and B pins stand on their gate pads above the
outside island.

3.7 pindo_domao21_1
~~~~~~~~~~~~~~~~~~~

pindo_domao21_1 is 8.64 um wide (18 sites), against 3.36 um for
sg13g2_a21o_1. Its devices are listed in the table below, from
cells/pindo_domao21_1/pindo_domao21_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 0.76/0.13
     - 2
     - dyn, CLK, VDD
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MN0
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, B1, foot
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, A1, n1
     - p+ ring
   * - MN2
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - n1, A2, foot
     - outside
   * - MN3
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - foot, CLK, VSS
     - outside
   * - MP2
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN4
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

The stack is tapered (*Clock Logic Domino Circuits for High-Speed and Energy
Efficient Microprocessor Pipelines*, section 4.2.8). B1 and A1, which drain
on ``dyn``, are 1.40 um, and A2 and the foot one level down are 1.92 um, the
two 0.96 um fingers that fit outside the rings. B1 and A1 have
different sources (foot and n1), so the only column they can share is
``dyn``. The p+ ring therefore holds one island of five columns (``dyn``,
foot, ``dyn``, n1, ``dyn``), with B1 contacted on the left and A1 on the
right, and the whole frame is used where the AND2 used three columns. A2 and
the foot form one island outside the rings as in the AND2 (foot, VSS, foot,
n1, foot), and the CLK and A2 pins stand on its gate pads. The precharge
stage and the output inverter are the shared ones of section 3.2.

Inside the p+ ring three Metal2 tracks are stacked over the stack with no
spacing to spare. ``dyn`` joins its columns at y = 1.255 um, level with the
gate pads, the foot leaves its column at 0.80 um and climbs to the track
outside at 1.08 um, and n1 runs underneath on one straight wire at 0.39 um
with its Via1 at 0.505 um, the lowest that keeps M1.b above the VSS rail. The
B1 pin stands over the last column of the outside island, and its jumper
crosses the top left corner of the p+ ring. A1 stands right of the ring,
where the AND2 has its A pin. The ``dyn`` island keeps HR.S with room: the
NMOS island is 1.01 um from the A2 and foot island and the PMOS island
1.74 um from the nearest other island.

The ``dyn`` strap runs over the A1 and B1 poly bars, so the extraction finds
0.27 fF from A1 and 0.20 fF from B1 onto ``dyn``, against 0.13 fF from A in
the AND2. ``dyn`` also carries three drain columns, so it precharges more
slowly than in the AND2 and its fmax is the lowest of the footed cells
(section 6.2). The taper study of section 6.2 compares the stack with an
untapered one.

3.8 pindo_domao21u_1
~~~~~~~~~~~~~~~~~~~~

pindo_domao21u_1 is 7.68 um wide (16 sites), against 3.36 um for
sg13g2_a21o_1. Its devices are listed in the table below, from
cells/pindo_domao21u_1/pindo_domao21u_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 1.36/0.13
     - 2
     - dyn, CLK, p1
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 2.04/0.13
     - 3
     - p1, CLK2, VDD
     - n+ ring
   * - MP2
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MN0
     - sg13_lv_nmos
     - 0.80/0.13
     - 2
     - dyn, B1, VSS
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 0.80/0.13
     - 2
     - dyn, A1, n1
     - p+ ring
   * - MN2
     - sg13_lv_nmos
     - 0.90/0.13
     - 1
     - n1, A2, VSS
     - outside
   * - MP3
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN3
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

The cell precharges through two PMOS in series, so each is about twice the
footed cells' 0.76 um, with the own-phase CLK device next to ``dyn``
(*Clock Logic Domino Circuits for High-Speed and Energy Efficient
Microprocessor Pipelines*, sections 3.4.1 and 3.4.2). The CLK2 device is the
wider one because it adds no capacitance to ``dyn``. Under the raised NWell
edge of section 3.2 the n+ ring holds 0.38 um fingers only, so this cell
keeps the template edge at y = 1.75 um over its rings and draws no NWell
recess. The n+ ring then holds 0.68 um fingers and the p+ ring 0.40 um
fingers. B1 and A1 get two 0.40 um fingers each, which is enough because the
unfooted cell evaluates for half a period and precharges for a quarter.

In a schematic probe (not part of CI) with a 10 fF load and 5 fF of wiring on
``dyn``, CLK low and CLK2 falling, X fell to 10% of VDD in the times of the
table below, counted from the 50% point of CLK2. The precharge window is
250 ps at the 1.0 GHz limit at tt and 500 ps at the 0.5 GHz limit at ss. The
same probe on the extracted netlist gave 181 ps at tt and 287 ps at ss, and
with CLK high, B1 or A1 and A2 rising pulled X to 90% of VDD within 106 and
144 ps at tt, and 161 and 225 ps at ss.

.. list-table::
   :header-rows: 1

   * - CLK PMOS (um)
     - CLK2 PMOS (um)
     - B1 and A1 (um)
     - tt
     - ss
   * - 0.38
     - 0.76
     - 1.40
     - 360 ps
     - 597 ps
   * - 1.36
     - 1.36
     - 0.80
     - 223 ps
     - 348 ps
   * - 1.36
     - 2.04
     - 0.80
     - 201 ps
     - 314 ps

All three PMOS share one island of seven columns in the n+ ring, in the
order p1, CLK, ``dyn``, CLK, p1, CLK2, VDD, CLK2, p1, CLK2, VDD, X, ``dyn``.
The fingers stand against the top of the band. A gate net between two others
in one island cannot be contacted, because the neighbours' 0.18 um endcaps
block its poly bar on both sides and the band leaves no room for a poly
contact above or below the channel. The example order in section 3.2 of the
pindo specification (VDD, CLK2, p1, CLK, ``dyn``, X, VDD) puts CLK there.
The keeper therefore stands at the right end of the island, and the CLK2 bar
runs under the island and on under the keeper's gate to a pad below the
keeper's pad.
The keeper is 0.30 um high against the top of the band, so its poly ends
0.27 um above the bar (Gat.b is 0.18 um). This needs fingers of at least
0.59 um beside a 0.30 um keeper, and the stage refuses narrower ones. The
VDD column that CLK2 shares with the keeper keeps only the keeper's contact,
because the Activ steps down beside it (Cnt.c). The keeper and CLK2 pads
share the 0.50 um side zone, so each gets Metal1 0.23 um wide and 0.395 um
high (M1.d). p1 and ``dyn`` are strapped on two Metal2 rows, at y = 3.085
and 2.63 um.

The p+ ring holds one island of five columns (``dyn``, n1, ``dyn``, VSS,
``dyn``), with A1 contacted on the left and B1 on the right. Between the VSS
rail and the ring's top bar the 0.40 um stack leaves 0.70 um of Metal1, which
holds two Metal2 rows only with horizontal Via1. ``dyn`` takes the low row at
y = 0.505 um and n1 the high one at 0.995 um. n1 leaves the ring over its top
bar on one Metal2 wire to A2, which stands outside the rings at the left edge
under the wider n+ ring. A2 is one 0.90 um finger, at least as wide as A1 and
below the 0.96 um that the row holds outside the rings. Under the n+ ring the
PMOS implant keeps only a 0.20 um strip below the ring's cut, thinner than
pSD.a, so the strip is removed and the p+ ring's bridge fills the gap over
the p+ ring.

CLK and A2 share the left track, B1 and CLK2 the track between the rings and
the inverter, and A1 stands between A2 and the p+ ring. Without a recess the
inverter's PMOS stands NW.c (0.31 um) above the template edge, at y = 2.06 um.
This lowers ``dyn``'s jumper to the inverter to y = 1.805 um, which leaves
CLK2 a pin of 0.72 um under the X jumper. The A1, B1 and CLK2 pins are too
short for a router's Via1 beside a jumper's Via1 at mid-pin, so their
jumpers end at one end of the pin. The islands on ``dyn`` keep HR.S with
room: the PMOS island is 1.297 um and the NMOS island 1.40 um from the A2
island.

Two other arrangements were weighed and rejected. A CLK2 PMOS in an island
of its own, inside the n+ ring and 0.60 um from the ``dyn`` island, would
still have 0.38 um fingers under the raised edge. About 1.4 um then takes
four fingers for each series PMOS, an island of six columns for CLK and the
keeper and one of five for CLK2, and an n+ ring about 7.4 um wide against
4.96 um here. A wider frame alone adds columns but no finger height, so it
meets the same count.

3.9 pindo_domao22_1
~~~~~~~~~~~~~~~~~~~

pindo_domao22_1 is 9.60 um wide (20 sites), against 2.88 um for
sg13g2_a22oi_1. Its devices are listed in the table below, from
cells/pindo_domao22_1/pindo_domao22_1.cdl.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Fingers
     - Drain, gate, source
     - Place
   * - MP0
     - sg13_lv_pmos
     - 0.76/0.13
     - 2
     - dyn, CLK, VDD
     - n+ ring
   * - MP1
     - sg13_lv_pmos
     - 0.30/0.13
     - 1
     - dyn, X, VDD
     - n+ ring
   * - MP3
     - sg13_lv_pmos
     - 0.50/0.13
     - 1
     - n1, CLK, VDD
     - outside
   * - MP4
     - sg13_lv_pmos
     - 0.50/0.13
     - 1
     - n2, CLK, VDD
     - outside
   * - MN0
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, A1, n1
     - p+ ring
   * - MN1
     - sg13_lv_nmos
     - 1.40/0.13
     - 2
     - dyn, B1, n2
     - p+ ring
   * - MN2
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - n1, A2, foot
     - outside
   * - MN3
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - n2, B2, foot
     - outside
   * - MN4
     - sg13_lv_nmos
     - 1.92/0.13
     - 2
     - foot, CLK, VSS
     - outside
   * - MP2
     - sg13_lv_pmos
     - 2.20/0.13
     - 2
     - X, dyn, VDD
     - outside
   * - MN5
     - sg13_lv_nmos
     - 0.55/0.13
     - 1
     - X, dyn, VSS
     - outside

The stack is the AND2's twice over, A1 over A2 and B1 over B2 on one foot.
A1 and B1 drain on ``dyn`` and share one island of five columns in the p+
ring (``dyn``, n1, ``dyn``, n2, ``dyn``), with A1 contacted on the left and
B1 on the right. A2, B2 and the foot form one island of seven columns outside
the rings (foot, n2, foot, n1, foot, VSS, foot). MP3 and MP4 precharge n1 and
n2 while CLK is low (*Clock Logic Domino Circuits for High-Speed and Energy
Efficient Microprocessor Pipelines*, section 2.3.2). Their drains are n1 and
n2, not ``dyn``, so they stand outside the rings in an island of their own
(n2, VDD, n1) against the top of the template's PMOS band, right over the
outside island's n2 and n1 columns. Each stack node then rises on one Metal1
column from the NMOS to the PMOS, and the VDD column between them runs up to
the rail. At 0.50 um they restore a stack node of about 4.2 fF (half of
C_Int in section 6.4) inside the 250 ps precharge half period of the 2.0 GHz
limit, which the droop bench confirms at tt and ss.

The risers take the middle columns of B2 and A2, where the AND2 puts its gate
pads. B2's pad therefore sits at the left end of the outside island, and A2's
is lifted 0.18 um (Gat.b) above the corner of the CLK bar on to the column
of the foot between A2 and the foot device. The CLK pad stays over the VSS
column, as in the AND2. The gates of MP3 and MP4 join on a bar under their
island, which runs right to a second pad under the CLK pin. Over the outside
island the vertical Metal1 keeps its 0.51 um column pitch: the B2 pin, the
n2 riser, the VDD column of MP3 and MP4 above the island, the n1 riser and
the A2, CLK and A1 pins, with 0.25 um between neighbours.

Inside the p+ ring the three Metal2 tracks of the AO21 are kept. ``dyn``
joins its columns at y = 1.255 um, n1 leaves its column at 0.80 um for the
outside island's n1 column, and n2 runs under it at 0.39 um, with its Via1
at 0.505 um, to the outside n2 column. The n2 column lies left of n1's, so
neither wire passes over the other's via. The foot strap outside lies at
1.21 um with its Via1 across the columns, which keeps M2.b above n1's wire.
A1's jumper crosses the top left corner of the p+ ring to its pin, and B1
stands right of the ring as A1 does in the AO21. The islands on ``dyn`` keep
HR.S with room: the NMOS island is 1.01 um and the PMOS island 1.79 um from
the outside island.

4 Build flow
------------

``make`` builds every cell from source into build/ and refreshes the committed
views (LEF, Verilog and the two Liberty files in lib/, datasheets once they
are written). It first installs with pip any package that requirements.txt
pins and the machine lacks, so a fresh machine with the tools of the README
needs no other step.
``make check`` builds into build/ without touching the committed views, runs
pytest on the project's own code, the own hold bench at fh and the step study
of section 5, then
``signoff run signoff/pindo.toml``, whose last line is the verdict, and
last prints the kit table (section 6). signoff's rebuilt check compares the
committed views with the fresh ones. The steps of a cell build are given in
the table below. The rule deck and datasheet steps are not built yet and
stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Output
   * - Devices
     - Python writes Magic Tcl, Magic 8.3 generates sg13_lv devices in batch
     - device GDS
   * - Placement and wiring
     - klayout.db with the cell's recipe cells/NAME/NAME.py
     - cell GDS
   * - Hardening rules
     - rules/hardening_deck.py
     - rule report
   * - Extraction
     - ``signoff extract signoff/pindo.toml NAME``
     - extracted netlist
   * - Characterisation
     - pindo/characterise with ngspice 45, on the extracted netlist
     - Liberty per corner
   * - Views
     - pindo/views
     - cells/NAME/NAME.lef, cells/NAME/NAME.v, merged Liberty in lib/
   * - Datasheet
     - pindo/datasheet.py
     - doc/datasheets/NAME.rst

A recipe holds only the placement and wiring of its cell. It places devices
on the contact columns of floorplan.Island and takes the guard rings, the
precharge stage, the output inverter, the two-branch stack of the AO21 and
AO22, the input pin right of the rings and the CLK, keeper and ``dyn``
jumpers from pindo/layout/domino.py, so that no offset of a generated device
is repeated in a recipe. Each device
reaches the recipe with its finger width and count from the CDL, so a
re-size is made in the CDL alone, and the shared stages refuse a device
with another finger count than they place. The generator's outline (column
pitch, column inset, Metal1 width, gate length) is kept in
pindo/layout/devices.py and tested against a generated device.

Every cell is built in its own run folder under build/. GDS, extraction
output, waveforms and routed results stay under build/ and are never
committed. signoff writes its report to build/signoff/pindo/report.json, and
the project's tables (fmax beside the kit cell, critical charge beside
spacing) are printed from that report.

5 Characterisation
------------------

Liberty is written from ngspice 45 runs on exactly the netlist that
``signoff extract`` writes (build/extracted/NAME.spice), with the sections of
the kit's cornerMOSlv.lib given in section 1. Each arc at each corner is one
ngspice process that sweeps the whole grid of the kit's TIMING_DELAY_7x7ds1
template (7 input slews from 18.6 ps to 2.507 ns, 7 loads from 1 fF to
300 fF) in a ``.control`` loop, on one thread and in its own folder under
build/char/CORNER/NAME/. The processes of one cell run side by side, never
more of them than the CPUs the build may use. The arcs of a footed cell are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Arc
     - Edges
     - State of the other pins
     - Liberty
   * - evaluate
     - CLK rise to X rise
     - data inputs at the slowest vector with the function true
     - ``cell_rise`` and ``rise_transition`` of the CLK arc
       (``combinational``)
   * - precharge
     - CLK fall to X fall
     - the same vector, X high before the edge
     - ``cell_fall`` and ``fall_transition`` of the CLK arc
   * - data
     - input rise to X rise
     - CLK high, other inputs at the slowest vector in which this input
       decides X
     - the input's ``combinational_rise`` arc

Where more than one vector qualifies, each is run once at 329 ps and 64.8 fF
and the slowest is tabled. Input edges are straight ramps whose 20 to 80%
time is the index slew, as signoff's arcs check drives them. Delays are taken
at 50% of VDD and transitions between 20 and 80%. Every run must end with X
within 5% of VDD of its rail, and any ngspice error or failed measure stops
the build. The other figures are defined as follows.

* Internal energy is the energy drawn from VDD from the start of the input
  edge until the output has settled (2 ns plus 20 ns per pF after the ramp).
  The leakage over that window is taken off, using the mean of the operating
  point leakage of the states before and after the edge. Where X rises, the
  charge that the load drew times VDD is taken off as well. The load sits
  behind its own 0 V source, whose current gives that charge from the same
  time points as the supply's, so the load's C·VDD² (432 fJ at 300 fF and
  tt, against about 25 fJ of internal energy) never carries the error of a
  coarse step into the difference (design review, D3).
* Input capacitance is the charge over swing of an 18.6 ps edge, rising and
  falling, with every other input and clock low, so that X holds low.
  B1 of pindo_domao21u_1 is the exception, described below.
* Leakage is the operating point of every legal state of the inputs and
  clocks, with the power of every source (inputs too). A nodeset on X
  selects the held state where the half keeper gives two operating points
  (evaluating, function false).

The output function is the domino abstraction, for example ``CLK & A``, and
CLK carries ``clock : true``. Every cell carries ``dont_use : true``, because
a synthesis tool would take ``CLK & A`` for an AND2 and put a clocked cell
into static logic. The cells are meant to be instantiated by name. A clock
cycle with data low is given no internal power of its own. In a probe on the
extracted pindo_dombuf_1 at tt (not part of CI) the rising edge of CLK
returned 1.1 fC to VDD and the falling edge drew 1.1 fC, so the power of the
clock net is that of the CLK pin capacitance.

pindo_domao21u_1 evaluates whenever CLK or CLK2 is high and precharges only
while both are low. Its arcs are listed in the table below. It has no clock
rise arc, because a rising clock never switches X in a legal state.

.. list-table::
   :header-rows: 1

   * - Arc
     - Edges
     - State of the other pins
     - Liberty
   * - precharge
     - CLK2 fall to X fall
     - CLK low, data inputs at the slowest vector with the function false
     - ``cell_fall`` and ``fall_transition`` of the CLK2 arc
       (``combinational_fall``), ``when : "!CLK&!(B1|A1&A2)"``
   * - precharge
     - CLK fall to X fall
     - CLK2 low, data inputs as above
     - the CLK arc, likewise, ``when : "!CLK2&!(B1|A1&A2)"``
   * - data
     - input rise to X rise
     - other inputs at a vector in which this input decides X, with CLK and
       CLK2 in any of the three states that evaluate, the slowest of all
     - the input's ``combinational_rise`` arc

A precharge deck starts with both clocks low, raises the measured clock and
holds high the first input that makes the function true until X has
settled, because with no foot the clocks alone never raise X. That input
falls 0.1 ns before the measured edge, so X is held by the floating ``dyn``
as it is in the block. The ``when`` of each precharge arc keeps signoff's
arcs check to legal side states (design review, R7), and internal power
carries the same ``when``. In a data arc the hold state (CLK low, CLK2 high)
can be the slowest, because ``dyn`` then also discharges the node between
the two series precharge PMOS.

Every deck and leakage state of the cell is legal by its ``legal``
expression, which the characteriser checks before it writes a deck. B1
cannot rise with both clocks low, because its device would fight the
precharge PMOS, so its capacitance is taken with CLK2 high and every other
pin low. X evaluates on the rising edge, and the rising figure carries the
Miller charge of ``dyn`` falling, as it does in any legal swing of B1 with
A1 and A2 low. The Liberty function is ``(CLK | CLK2) & (B1 | A1 & A2)``,
the evaluate condition (the precharge expression negated) and the logic
function, and both clock pins carry ``clock : true``.

All decks use Gear integration, and signoff's ``[spice]`` options give it
the same method. Trapezoidal integration stopped with "timestep too small"
at the end of a 4.18 ns falling clock ramp of the precharge arc.

Each grid point of an arc deck runs at its own maximum time step, a twelfth
of the fastest 20 to 80% output edge that its load allows and never less
than 1 ps. That edge is taken as 10 ps + 1.9 kΩ · C_load, which lies below
every transition of the six cells at tt and ss in the 1 ps Liberty of run
CI-13 (the fastest is X rising at tt, 14.0 ps at 1 fF and 627 ps at
300 fF). The step is therefore 1 ps at 1 fF, 4.5 ps at 23.4 fF and 48 ps
at 300 fF. The input ramp sets no step, because a light load still switches
fast under the slowest ramp. Every run checks that each output edge is no
faster than the edge that its step was chosen for, and stops the build
otherwise, so a redrawn cell cannot pass on a step that is too coarse for
it. The capacitance deck runs at 1 ps, the rule's value for an unloaded X,
and the leakage deck is an operating point.

Below the maximum step, ngspice's truncation-error control sets the step.
Its default charge tolerance (``chgtol``, 10 fC) is about the whole charge
of ``dyn``, so it never shortened a step on the inner nodes. A first trial
of the rule with that default missed the 1 ps tables by up to 0.94% in
delay and 3.2% in energy at fast input ramps and heavy loads, where ``dyn``
switches in a few tens of picoseconds and was crossed in two or three long
steps. With the default, a fixed 10 ps step had also moved the fastest
evaluate delay from 69.8 to 67.3 ps. The arc decks therefore set
``chgtol`` to 0.01 fC, and the error control then resolves those edges
under the long maximum step.

``make step-study`` holds the rule to a fixed 1 ps step in CI. It simulates
the evaluate arc, the precharge arc and the B1 data arc of pindo_domao21_1
at ss on the whole grid at 1 ps, with the side states and leakage of the
characterisation, and compares the three tables of each arc with the
characterised ones. It fails when a delay or transition entry differs by
more than 1% or 0.5 ps, whichever is larger, or an energy entry by more
than 2%. pindo_domao21_1 and these arcs are the ones whose tables differed
most in the comparison of all six cells below, and its B1 arc the one with
the largest share of its bound.

Run STEP-1 characterised the six cells at tt and ss twice on commit
90b0d1b, side by side on the build machine, once at the per-point steps and
once at a fixed 1 ps (``--fixed-step-ps 1``), each on two cores of its own
(``taskset``). The largest difference between the two of each kind of table
over every arc of a cell, as a share of the 1 ps value, and the
characteriser's time for each run are given in the table below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Delay
     - Transition
     - Energy
     - Per-point steps
     - Fixed 1 ps
   * - pindo_dombuf_1
     - tt
     - −0.24%
     - +0.63%
     - −0.59%
     - 11.7 s
     - 57.2 s
   * - pindo_domor2_1
     - tt
     - −0.22%
     - +0.69%
     - −0.55%
     - 16.7 s
     - 91.2 s
   * - pindo_domand2_1
     - tt
     - +0.25%
     - +0.66%
     - −0.66%
     - 16.5 s
     - 95.7 s
   * - pindo_domao21_1
     - tt
     - +0.24%
     - +0.72%
     - −0.67%
     - 28.6 s
     - 135.2 s
   * - pindo_domao21u_1
     - tt
     - −0.24%
     - +0.71%
     - −0.79%
     - 30.7 s
     - 160.8 s
   * - pindo_domao22_1
     - tt
     - −0.20%
     - +0.70%
     - −0.83%
     - 39.6 s
     - 217.6 s
   * - pindo_dombuf_1
     - ss
     - −0.24%
     - +0.29%
     - −0.58%
     - 12.2 s
     - 56.9 s
   * - pindo_domor2_1
     - ss
     - −0.23%
     - +0.28%
     - −0.54%
     - 17.3 s
     - 89.5 s
   * - pindo_domand2_1
     - ss
     - −0.22%
     - +0.27%
     - −0.73%
     - 20.7 s
     - 93.6 s
   * - pindo_domao21_1
     - ss
     - −0.23%
     - +0.30%
     - −0.79%
     - 32.7 s
     - 135.1 s
   * - pindo_domao21u_1
     - ss
     - −0.23%
     - +0.28%
     - −0.97%
     - 31.1 s
     - 164.6 s
   * - pindo_domao22_1
     - ss
     - −0.20%
     - +0.29%
     - −0.67%
     - 46.0 s
     - 213.6 s
   * - All
     -
     -
     -
     -
     - 303.8 s
     - 1510.9 s

The per-point steps took 20.1% of the 1 ps time (4.97 times faster), and
every entry stayed within the study's bounds. The largest transition
differences sit at the slowest input ramps and 64.8 to 108 fF, the largest
energy differences in the precharge arcs. At tt the screen picked another
side state of the same delay at the two step settings for the evaluate arcs
of pindo_domor2_1 and pindo_domao22_1, so those two arcs were compared by
the study's own 1 ps run at the per-point side state (+0.61% and +0.56% in
transition, within 0.51% elsewhere). The flip shows how close the screened
side states are. At 23.4 fF and the fastest ramp, the evaluate delay of
pindo_domao22_1 at tt is 135.3 ps at 1 ps for the side state that the
screen keeps and 135.6 ps for the other, because the screen compares side
states at one grid point only.

The Verilog ``specify`` delays are read from the tt Liberty at the first slew
index (18.6 ps) and at the load index nearest 10 fF, which is 1 fF in this
grid. An arc with both edges gives ``(rise, fall)``, and an arc with one edge
(a data arc, or a precharge arc of pindo_domao21u_1) gives one number.

The figures of the three cells at an input slew of 18.6 ps are given in the
table below, from the Liberty of run CI-14, characterised at the per-point
steps described above. Against the 1 ps Liberty of runs CI-10 to CI-13, no
delay or transition in the three tables below moved by more than 0.6 ps and
no capacitance by more than 0.01 fF, except where a side state changed. Capacitances and leakage do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Figure (delays and transitions at 1 fF / 23.4 fF)
     - dombuf tt
     - dombuf ss
     - domor2 tt
     - domor2 ss
     - domand2 tt
     - domand2 ss
   * - CLK rise to X rise, delay
     - 53.2 / 90.2 ps
     - 82.9 / 140.4 ps
     - 53.2 / 89.8 ps
     - 83.0 / 139.8 ps
     - 65.2 / 104.7 ps
     - 102.6 / 164.1 ps
   * - CLK fall to X fall, delay
     - 93.4 / 168.0 ps
     - 145.6 / 269.9 ps
     - 114.2 / 190.5 ps
     - 178.9 / 305.8 ps
     - 110.2 / 187.1 ps
     - 171.7 / 299.5 ps
   * - Data rise to X rise, slower input, delay
     - A: 46.9 / 83.9 ps
     - A: 72.9 / 130.3 ps
     - B: 46.4 / 82.9 ps
     - B: 71.9 / 128.6 ps
     - B: 60.6 / 100.2 ps
     - B: 95.4 / 156.9 ps
   * - X rise transition (CLK arc)
     - 14.3 / 58.9 ps
     - 22.5 / 91.0 ps
     - 13.9 / 58.3 ps
     - 21.9 / 90.1 ps
     - 16.0 / 60.7 ps
     - 25.1 / 93.7 ps
   * - X fall transition (CLK arc)
     - 27.5 / 115.4 ps
     - 44.6 / 192.2 ps
     - 29.6 / 116.4 ps
     - 48.0 / 193.8 ps
     - 29.6 / 117.6 ps
     - 47.9 / 195.8 ps
   * - Internal energy, evaluate plus precharge, at 1 fF
     - 22.4 fJ
     - 18.2 fJ
     - 26.9 fJ
     - 21.8 fJ
     - 27.0 fJ
     - 21.7 fJ
   * - Capacitance of the larger data input, rise / fall
     - A: 1.98 / 2.25 fF
     - A: 1.98 / 2.24 fF
     - B: 2.00 / 2.32 fF
     - B: 2.00 / 2.30 fF
     - A: 2.10 / 2.38 fF
     - A: 2.10 / 2.36 fF
   * - Capacitance of CLK, rise / fall
     - 4.43 / 4.27 fF
     - 4.30 / 4.13 fF
     - 4.47 / 4.31 fF
     - 4.31 / 4.13 fF
     - 4.45 / 4.28 fF
     - 4.28 / 4.11 fF
   * - Leakage, lowest / highest state
     - 145.8 / 207.3 pW
     - 509.3 / 1171.2 pW
     - 151.0 / 264.5 pW
     - 513.0 / 1409.4 pW
     - 144.1 / 294.5 pW
     - 524.1 / 1260.5 pW

The precharge edge stays the slower one, because the output inverter is
skewed 4:1 for a fast rising X. The fmax bench of section 6 shows that it
sets the clock rate. The OR2 precharges more slowly than the buffer, because
``dyn`` carries two drain columns. The AND2 evaluates more slowly, through its
stack of three, and B, at the bottom of its input stack, is its slower data
input. The A pin of the OR2 was shortened below the CLK jumper (section 3.2),
which took 0.2 fF off its capacitance against run CI-7 (2.12 and 2.48 fF at
tt), so B is now the OR2's larger data input. The shared ``dyn`` island moved
no other figure of the table by more than 1%.

The figures of the two carry-merge cells at the same slew are given in the
table below, from the Liberty of run CI-14.

.. list-table::
   :header-rows: 1

   * - Figure (delays and transitions at 1 fF / 23.4 fF)
     - domao21 tt
     - domao21 ss
     - domao21u tt
     - domao21u ss
   * - CLK rise to X rise, delay
     - 73.4 / 114.9 ps
     - 116.8 / 181.8 ps
     - none
     - none
   * - Precharge edge to X fall, delay
     - CLK: 131.8 / 210.4 ps
     - CLK: 206.4 / 336.4 ps
     - CLK2: 100.4 / 176.6 ps
     - CLK2: 156.2 / 282.2 ps
   * - Other clock's fall to X fall, delay
     - none
     - none
     - CLK: 95.3 / 171.6 ps
     - CLK: 148.5 / 274.7 ps
   * - Data rise to X rise, slower input, delay
     - A2: 68.2 / 109.7 ps
     - A2: 108.7 / 173.7 ps
     - A2: 92.1 / 139.8 ps
     - A2: 151.6 / 227.1 ps
   * - X rise transition (CLK arc, or the slower data arc)
     - 17.4 / 61.7 ps
     - 27.5 / 95.6 ps
     - 22.7 / 66.2 ps
     - 36.3 / 102.8 ps
   * - X fall transition (precharge edge)
     - 31.8 / 118.1 ps
     - 51.3 / 196.2 ps
     - 28.9 / 116.1 ps
     - 46.6 / 192.8 ps
   * - Internal energy, evaluate plus precharge, at 1 fF
     - 31.6 fJ
     - 25.5 fJ
     - 31.1 fJ
     - 25.2 fJ
   * - Capacitance of the larger data input, rise / fall
     - B1: 2.12 / 2.50 fF
     - B1: 2.13 / 2.48 fF
     - B1: 2.57 / 2.05 fF
     - B1: 2.50 / 1.99 fF
   * - Capacitance of the clocks, rise / fall
     - CLK: 4.48 / 4.33 fF
     - CLK: 4.32 / 4.16 fF
     - CLK: 2.40 / 2.40 fF, CLK2: 3.29 / 3.29 fF
     - CLK: 2.34 / 2.34 fF, CLK2: 3.19 / 3.19 fF
   * - Leakage, lowest / highest state
     - 150.0 / 330.2 pW
     - 513.0 / 1495.1 pW
     - 111.1 / 244.4 pW
     - 534.3 / 1200.0 pW

A2 is the slower data input of both cells, at the bottom of the A1 and A2
stack. The unfooted cell's data arcs are slower than the footed cell's,
because its B1 and A1 devices are 0.80 um against 1.40 um (section 3.8), and
their slowest side state is the hold state, in which ``dyn`` also discharges
p1 through the CLK PMOS. Its precharge arcs are faster, because its series
PMOS are wider than the footed cells' 0.76 um and its ``dyn`` carries less
diffusion.

signoff's arcs check passes pindo_domao21u_1 but notes that no allowed input
sequence shows its two precharge arcs or the energy of X, so it does not
simulate them. X can be high with data low only after the inputs have
fallen in the hold state, and signoff keeps the inputs monotonic whenever
the cell does not precharge. Those tables are therefore re-checked by the
project's own second simulation in ``make check`` (section 6.3, design
review N10), and
the item stays on the pending list with a reason that starts with "tool:".

The figures of pindo_domao22_1 at the same slew are given in the table
below, from the Liberty of run CI-14. The screen of its evaluate arc at tt
now keeps the B1 and B2 branch (section 5), which is 0.7 ps slower at 1 fF
and 0.6 ps faster at 23.4 fF than the A1 and A2 branch tabled by run CI-13.

.. list-table::
   :header-rows: 1

   * - Figure (delays and transitions at 1 fF / 23.4 fF)
     - domao22 tt
     - domao22 ss
   * - CLK rise to X rise, delay
     - 84.4 / 135.0 ps
     - 134.4 / 216.8 ps
   * - CLK fall to X fall, delay
     - 98.3 / 173.8 ps
     - 153.9 / 279.1 ps
   * - Data rise to X rise, slower input, delay
     - B2: 77.5 / 129.9 ps
     - B2: 124.6 / 208.0 ps
   * - X rise transition (CLK arc)
     - 22.4 / 67.0 ps
     - 36.5 / 105.4 ps
   * - X fall transition (CLK arc)
     - 28.5 / 115.2 ps
     - 46.3 / 191.6 ps
   * - Internal energy, evaluate plus precharge, at 1 fF
     - 35.9 fJ
     - 29.2 fJ
   * - Capacitance of the larger data input, rise / fall
     - A1: 2.61 / 2.62 fF
     - A1: 2.60 / 2.60 fF
   * - Capacitance of CLK, rise / fall
     - 5.96 / 5.80 fF
     - 5.75 / 5.58 fF
   * - Leakage, lowest / highest state
     - 166.9 / 452.3 pW
     - 915.9 / 1839.8 pW

The lower inputs A2 and B2 are the slower data inputs, as A2 is in the AO21.
The evaluate arc is slower than the AO21's (84.4 against 73.4 ps at 1 fF and
tt), because ``dyn`` now discharges a precharged stack node as well. CLK
carries 1.5 fF more than in the AO21, most of it the gates of MP3 and MP4.
The precharge arc is faster (98.3 against 131.8 ps). It keeps the data high,
so n1 and the foot precharge with ``dyn``, and in this cell MP3
charges n1 directly, where the AO21's precharge PMOS charges n1 and the foot
through A1 and A2.

6 Benches
---------

6.1 fmax, hold and kit table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches of section 5.3 of the pindo specification run on the netlist
that signoff extracts from the layout under test, so a planted layout fault
reaches them. fmax and hold are Python commands (``python3 -m pindo.benches
fmax CELL``) that signoff runs once for each corner as ``[[bench]]`` entries
with the cell named. The kit cells are measured by plain decks
(benches/kit_buf.sp, kit_or2.sp, kit_and2.sp, kit_a21o.sp and kit_a22oi.sp), in which signoff puts the
kit cell extracted from the kit's own layout. Every run uses one ngspice
thread, Gear integration and its own folder. The benches are defined in the
table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - fmax
     - 50% clock with 40 ps (20 to 80%) edges, starting with a precharge
       half period. Each least true vector is searched in two cases. In the
       falling case its data inputs rise and fall with CLK, like the output
       of a domino gate of the same phase. In the held case they rise with
       the first CLK edge and stay high through every following precharge
       window, as an input from the other phase of an overlapped two-phase
       pipeline can. The precharge then also charges the foot node through
       the input device. 10 fF on X. Three evaluate and three precharge
       windows are judged at each rate, from VDD/2 crossing to VDD/2
       crossing of CLK. The unfooted pindo_domao21u_1 runs the falling case
       only, because held data would be high while both of its clocks are
       low, which its definition makes illegal. Its CLK2 is CLK delayed by
       a quarter period, and its precharge window runs from CLK2 falling to
       the next CLK rising.
     - ``ghz``: the highest rate found by one run at 0.1 GHz and 12
       bisection steps up to 10 GHz (2.4 MHz resolution), the lowest over
       every least true vector and both cases. A window passes when X
       reaches 90% of VDD (evaluate), or ``dyn`` reaches 90% and X 10%
       (precharge), inside the window and is still there at its end. The
       slowest window times of the search that sets fmax are printed too,
       with the 50% delays of evaluate (CLK rising to X rising) and
       precharge (CLK falling to X falling) at 0.1 GHz, each the longest
       over every least true vector and both cases. Comment lines give the
       rate and the first failing window of each search, and name the case
       and vector that set fmax. The precharge delay and window times of
       the unfooted cell are counted from CLK2 falling.
   * - hold
     - Part low: every data input at 0.30 V, CLK rises after a 1 ns
       precharge and stays high for 1 us. Part high: each least true vector
       rises with CLK and falls 2 ns later, and X is held for 20 ns. On the
       unfooted cell CLK2 rises 0.5 ns after CLK, part low lasts from CLK
       rising to 1 us after CLK2 rising, and a third part covers its own
       hold state: each least true vector evaluates, then CLK falls with the
       data while CLK2 stays high, and X is held for 20 ns.
     - ``x_peak_pct``: the highest X in part low, in % of VDD.
       ``x_min_pct``: the lowest X in part high and in the hold state.
   * - kit_buf, kit_or2, kit_and2, kit_a21o
     - One input at a time rises and falls with 40 ps edges, the others at
       their non-controlling level, 10 fF on the output. Each deck also
       drives the nearest pindo cells beside the kit cell, with each input
       in turn on the same edge as CLK. Both clocks of pindo_domao21u_1 are
       on that edge, so its data is never high while it precharges.
     - 50% rise and fall delays of the slower input. ``lead_ps`` is the
       kit cell's rise delay less the pindo cell's evaluate delay, each of
       its slower input. kit_a21o prints ``evaluate_ps`` and ``lead_ps``
       for pindo_domao21_1 and ``evaluate_unfooted_ps`` and
       ``lead_unfooted_ps`` for pindo_domao21u_1.
   * - kit_a22oi
     - sg13g2_a22oi_1 inverts, and the kit has no non-inverting AO22. Each
       input pulses on its own kit instance with its partner high and the
       other pair at one high and one low input, which leaves one PMOS of
       that pair to pull Y up. These are the slowest arcs of the kit's
       Liberty. pindo_domao22_1 is driven as in the other decks.
     - 50% delays of Y rising (input falling) and Y falling (input rising),
       each the slowest input, printed as they are. There is no lead row,
       because an inverting cell's delays do not compare with an evaluate
       delay. ``evaluate_ps`` is the slowest input of pindo_domao22_1.
   * - droop
     - The worst charge-sharing pattern of the pindo specification, section
       5.3, at the cell's rated clock (2.0 GHz at tt and 1.0 GHz at ss for a
       footed cell, 1.0 and 0.5 GHz with CLK2 a quarter period late for the
       unfooted cell), 10 fF on X, data driven as in the fmax bench's
       falling case. The stack nodes (n1, n2, ...) and their upper and lower
       inputs are read from the CDL. Cycle 1 evaluates with every lower
       input high and the rest low, which discharges the stack nodes, a
       precharge follows, and cycle 2 evaluates with every upper input high.
       V_M comes from a DC sweep of ``dyn`` on the extracted cell in 1 mV
       steps, with the clocks high and the data low, at the point where X
       equals ``dyn``.
     - ``droop_mv``: VDD less the lowest ``dyn`` of cycle 2 from CLK rising
       through VDD/2 to the start of its fall. ``edge_droop_mv``: the same
       on to CLK's 50% point, while the clock and the data fall together
       and couple into ``dyn`` (design review, N11). ``margin_v``: the lower
       of the two less V_M. ``vm_v``, ``dyn_min_v`` and ``x_peak_mv`` (the
       highest X in cycle 2) are printed as well.

The taper study (``python3 -m pindo.benches.taper pindo_domao21_1
--corner tt``) is run by ``make check`` at tt and ss and judges nothing. In
one ngspice run it simulates the tapered stack of pindo_domao21_1 beside an
untapered copy whose A1 and A2 devices both have the mean of the tapered
widths, so the summed gate width of the pair is the same. Every other device
is unchanged. Both variants are written from the CDL, so they carry no
wiring. A rewritten extraction would have given the untapered devices the
diffusion areas of the tapered layout, while the schematic lets the device
model size the diffusion of each variant from its own width. With 10 fF on X
and 40 ps slews it prints the evaluate delay from CLK rising with A1 and A2
high and from A2 rising last with CLK and A1 high, the precharge delay with
A1 and A2 still high, and the untapered less the tapered delay of each.

signoff runs the droop bench on pindo_domao22_1, whose rows it holds.
``make droop`` runs the same bench at tt and ss on pindo_domand2_1,
pindo_domao21_1 and pindo_domao21u_1, and prints them with no row (design
review, N5). ``make switch-point`` prints V_M of every cell from the same DC
sweep.

The sharing study (``python3 -m pindo.benches.sharing pindo_domao22_1
--corner tt``, ``make sharing`` at tt and ss) judges nothing. It measures
C_Int (n1 and n2 together) and C_Dyn on the extracted cell as charge over
swing: a source drives the node through its swing in a 1 ns ramp, the
charge it delivers is integrated, and every other port and stack node is
held at a stated level. C_Int swings from 0 V to VDD − Vtn with the clock
high, every input low and ``dyn`` at VDD, and C_Dyn from VDD down to
VDD − Vtn with n1 and n2 at 0 V. X is held at VDD, so the keeper is off.
Vtn is VDD less the level of n1 when 100 nA per square is drawn from it at
an operating point, with the upper inputs, the clock and ``dyn`` at VDD. The study puts C_Int and C_Dyn into equations
(2.5) and (2.6) of *Clock Logic Domino Circuits for High-Speed and Energy
Efficient Microprocessor Pipelines* and prints them beside the droop
bench's figure for the cell as built and for a run of cycle 2 alone with n1
and n2 started at 0 V by an initial condition. The equations have no keeper
term, so no agreement is asked (design review, R12).

The hold bench at fh is the project's own run in ``make check``. It is
judged by the same hold rows of signoff/pindo.limits.toml that signoff
holds at tt and ss (design review, R8). signoff takes the figures of the project's commands
as printed, so each kind is compared once with a second method in
tests/test_benches_second_method.py and tests/test_kit_table.py, and the
droop, V_M, C_Int and C_Dyn figures in tests/test_benches_droop.py and
tests/test_benches_sharing.py (section 6.4).

6.2 Results
~~~~~~~~~~~

The fmax figures of the three cells are given in the table below, in GHz.
Run CI-7 had the falling case only, on the cells drawn before the shared
``dyn`` island and the shortened pins of section 3.2. Run CI-10 has both
cases on the cells as now drawn, and its fmax is the lower of the two. Run
CI-11 and CI-13 gave the same figures. The held case sets fmax in every cell and corner, 6 to 7% below the
falling case in the buffer, 10% in the OR2 and 14% in the AND2, and every
cell stays above its row (design review, N7). The falling case moved by
less than 0.2% with the redraw. In every search the precharge window failed
first, at X falling to 10% of VDD through the output NMOS. In the held case
the precharge PMOS also charges the foot node (and n1 of the AND2) through
the input devices that are still on.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Limit
     - CI-7, falling
     - CI-10, falling
     - CI-10, held
     - fmax, CI-10
   * - pindo_dombuf_1
     - tt
     - ≥ 2.0
     - 2.933
     - 2.928
     - 2.725
     - 2.725
   * - pindo_dombuf_1
     - ss
     - ≥ 1.0
     - 1.855
     - 1.852
     - 1.734
     - 1.734
   * - pindo_domor2_1
     - tt
     - ≥ 2.0
     - 2.776
     - 2.771
     - 2.486
     - 2.486
   * - pindo_domor2_1
     - ss
     - ≥ 1.0
     - 1.753
     - 1.751
     - 1.574
     - 1.574
   * - pindo_domand2_1
     - tt
     - ≥ 2.0
     - 2.889
     - 2.884
     - 2.469
     - 2.469
   * - pindo_domand2_1
     - ss
     - ≥ 1.0
     - 1.828
     - 1.826
     - 1.572
     - 1.572

The vector with B high sets the OR2's falling case, and both vectors give
the same held fmax. The fmax figures of the two carry-merge cells in run
CI-11 are given in the table below, in GHz. The unfooted cell runs the
falling case only, because data held high while both clocks are low is
illegal, and its precharge window is the quarter period from CLK2 falling to
CLK rising.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Limit
     - Falling, B1
     - Falling, A1 and A2
     - Held, B1
     - Held, A1 and A2
     - fmax
   * - pindo_domao21_1
     - tt
     - ≥ 2.0
     - 2.684
     - 2.626
     - 2.394
     - 2.283
     - 2.283
   * - pindo_domao21_1
     - ss
     - ≥ 1.0
     - 1.693
     - 1.654
     - 1.514
     - 1.449
     - 1.449
   * - pindo_domao21u_1
     - tt
     - ≥ 1.0
     - 1.434
     - 1.415
     - –
     - –
     - 1.415
   * - pindo_domao21u_1
     - ss
     - ≥ 0.5
     - 0.902
     - 0.893
     - –
     - –
     - 0.893

pindo_domao21_1 has the lowest fmax of the footed cells, 7.5% below the
AND2 at tt, with the same branch widths. Its ``dyn`` carries three drain
columns, and in the held case the precharge also charges the foot net of
both branches. The precharge PMOS is already the two 0.38 um fingers that the
n+ ring holds under the raised NWell edge. The unfooted cell passes its rows
with 41% (tt) and 79% (ss) to spare. In every search of both cells the
precharge window failed first, at X falling to 10% of VDD.

The fmax figures of pindo_domao22_1 in run CI-13 are given in the table
below, in GHz.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Limit
     - Falling, A1 and A2
     - Falling, B1 and B2
     - Held, A1 and A2
     - Held, B1 and B2
     - fmax
   * - pindo_domao22_1
     - tt
     - ≥ 2.0
     - 2.696
     - 2.684
     - 2.645
     - 2.633
     - 2.633
   * - pindo_domao22_1
     - ss
     - ≥ 1.0
     - 1.698
     - 1.690
     - 1.681
     - 1.674
     - 1.674

pindo_domao22_1 is the fastest of the multi-input footed cells, although its
``dyn`` carries three drain columns as in the AO21. In the held case the
AO21 and the AND2 precharge the stack nodes and the foot through the input
devices that are still on, while MP3 and MP4 charge n1 and n2 here
directly, so the held case costs 2% instead of 7 to 14%. The precharge
window failed first in every search.

The hold figures of runs CI-10 and CI-11 are given in the table
below, in % of VDD, with the fh column from the project's own bench in the
same run. The rows of the two carry-merge cells are from CI-11, and those of
pindo_domao22_1 from CI-13. The unfooted
cell's hold_high row also takes a part in its own hold state, in which CLK
and the data fall while CLK2 stays high, and that part sets the row at ss.
Every row passes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - fh (own bench)
   * - hold_low_dombuf
     - ≤ 10
     - 0.10
     - 0.21
     - 0.05
   * - hold_low_domor2
     - ≤ 10
     - 0.09
     - 0.20
     - 0.02
   * - hold_low_domand2
     - ≤ 10
     - 0.11
     - 0.20
     - 0.09
   * - hold_low_domao21
     - ≤ 10
     - 0.09
     - 0.19
     - 0.05
   * - hold_low_domao21u
     - ≤ 10
     - 0.43
     - 0.70
     - 0.46
   * - hold_low_domao22
     - ≤ 10
     - 0.11
     - 0.20
     - 0.09
   * - hold_high_dombuf
     - ≥ 90
     - 99.67
     - 99.56
     - 99.74
   * - hold_high_domor2
     - ≥ 90
     - 99.72
     - 99.62
     - 99.78
   * - hold_high_domand2
     - ≥ 90
     - 99.60
     - 99.46
     - 99.68
   * - hold_high_domao21
     - ≥ 90
     - 99.65
     - 99.52
     - 99.72
   * - hold_high_domao21u
     - ≥ 90
     - 99.79
     - 99.69
     - 99.84
   * - hold_high_domao22
     - ≥ 90
     - 99.65
     - 99.51
     - 99.72

The hold_low figure at ss is the coupling of the rising CLK edge onto X, at
its peak 2 ps after CLK crosses VDD/2. In a probe of pindo_dombuf_1 at ss
(not part of CI) X stayed below 0.0015% of VDD from 1.2 ns to the end of the
1 us hold. The window starts at the clock's 50% point, so the edge is
counted against the row, which errs on the safe side.

The kit table is printed by ``make check`` from build/signoff/pindo/report.json.
Its figures in run CI-11 (the same as in CI-10 for the three older cells,
and again in CI-13)
are given in the table below, in ps at 10 fF and 40 ps slews. The Evaluate and Precharge columns are the longest 50% delays
of the fmax bench over both cases, so the held case now sets the precharge
delay, 12 to 42 ps longer than in run CI-7. Every built pindo cell
evaluates ahead of the rise delay of its kit cell (the stretch rows
evaluate_lead_dombuf, _domor2 and _domand2, measured by the kit decks with
data falling), by 3.3 and 5.9 ps for the buffer, 9.9 and 16.5 ps for the OR2
and 7.9 and 15.5 ps for the AND2 (tt and ss). The precharge delay is longer
than the kit cell's fall delay in every row, because the output inverter is
skewed for a fast rising X. The rows of sg13g2_a21o_1 are from CI-11.
pindo_domao21_1 evaluates 8.6 ps (tt) and 15.2 ps (ss) ahead of the kit
cell. pindo_domao21u_1 evaluates 5.8 ps (tt) and 14.2 ps (ss) behind it (the
stretch row evaluate_lead_domao21u, which has no limit), because its 0.80 um
B1 and A1 devices discharge ``dyn`` more slowly. Its precharge delay is the
shortest of the library. The unfooted cell's figures count from CLK2 falling
for precharge and from CLK and the data rising for evaluate.
The rows of sg13g2_a22oi_1 are from CI-13. The kit cell inverts, because
the kit has no non-inverting AO22, so its Rise column is Y rising as an
input falls and its Fall column Y falling as an input rises, each the
slowest arc of the kit's own Liberty. pindo_domao22_1 evaluates in 110.9 ps
(tt) and 171.4 ps (ss), within 3 ps of the kit cell's slower edge, with no
lead row.

.. list-table::
   :header-rows: 1

   * - Kit cell
     - Corner
     - Rise
     - Fall
     - pindo cell
     - Evaluate
     - Precharge
     - fmax
   * - sg13g2_buf_1
     - tt
     - 82.0
     - 81.9
     - pindo_dombuf_1
     - 78.7
     - 134.7
     - 2.725 GHz
   * - sg13g2_buf_1
     - ss
     - 122.2
     - 122.5
     - pindo_dombuf_1
     - 116.5
     - 208.2
     - 1.734 GHz
   * - sg13g2_or2_1
     - tt
     - 87.0
     - 121.1
     - pindo_domor2_1
     - 77.1
     - 151.8
     - 2.486 GHz
   * - sg13g2_or2_1
     - ss
     - 130.3
     - 187.1
     - pindo_domor2_1
     - 115.9
     - 236.1
     - 1.574 GHz
   * - sg13g2_and2_1
     - tt
     - 102.0
     - 88.8
     - pindo_domand2_1
     - 90.3
     - 152.7
     - 2.469 GHz
   * - sg13g2_and2_1
     - ss
     - 157.1
     - 133.0
     - pindo_domand2_1
     - 135.7
     - 236.2
     - 1.572 GHz
   * - sg13g2_a21o_1
     - tt
     - 111.5
     - 119.5
     - pindo_domao21_1
     - 100.2
     - 168.7
     - 2.283 GHz
   * - sg13g2_a21o_1
     - tt
     - 111.5
     - 119.5
     - pindo_domao21u_1
     - 116.6
     - 128.0
     - 1.415 GHz
   * - sg13g2_a21o_1
     - ss
     - 172.6
     - 183.8
     - pindo_domao21_1
     - 152.8
     - 262.5
     - 1.449 GHz
   * - sg13g2_a21o_1
     - ss
     - 172.6
     - 183.8
     - pindo_domao21u_1
     - 183.6
     - 199.2
     - 0.893 GHz
   * - sg13g2_a22oi_1
     - tt
     - 113.7
     - 88.8
     - pindo_domao22_1
     - 110.9
     - 141.3
     - 2.633 GHz
   * - sg13g2_a22oi_1
     - ss
     - 171.6
     - 138.4
     - pindo_domao22_1
     - 171.4
     - 219.0
     - 1.674 GHz

The taper study of run CI-11 is given in the table below, in ps, with the
untapered less the tapered delay in the last column of each corner. The
taper gains 0.2 to 2.2 ps, at most 1% of any delay, because the foot and B1
branch are the same in both and A1 and A2 differ by only 0.52 um. The study
has no wiring, so it says only that the taper costs nothing at equal input
capacitance, and the cell keeps it as the thesis sizes it.

.. list-table::
   :header-rows: 1

   * - Delay
     - tt, tapered
     - tt, untapered
     - tt, difference
     - ss, tapered
     - ss, untapered
     - ss, difference
   * - CLK rising, A1 and A2 high
     - 89.4
     - 89.6
     - 0.2
     - 135.3
     - 135.8
     - 0.5
   * - A2 rising last, CLK and A1 high
     - 84.6
     - 85.6
     - 1.0
     - 127.9
     - 129.0
     - 1.1
   * - CLK falling, A1 and A2 still high
     - 158.8
     - 160.2
     - 1.4
     - 243.2
     - 245.4
     - 2.2

The keeper-gate-cut fault (tests/faults/keeper_gate_cut.patch) removes the
Metal2 jumper from the keeper's gate pad of pindo_dombuf_1 to X, so the gate
floats. signoff's faults check rebuilt the layout from the patched recipe and
measured hold_low_dombuf at 100% of VDD at tt and ss, so the fault is caught.

The no-internal-precharge fault (tests/faults/no_internal_precharge.patch)
removes MP3 and MP4 from the recipe of pindo_domao22_1 and nothing else.
signoff's faults check rebuilt and extracted the patched cell and measured
droop_domao22 at 165.6 mV (tt) and 165.8 mV (ss) against the 50 mV row, so
the fault is caught (design review, R11).

6.3 Precharge arcs of pindo_domao21u_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's arcs check leaves the two precharge arcs of pindo_domao21u_1 and
their internal energy unsimulated, because X can only be high with data low
once the inputs have fallen in the hold state, and its precharge rule keeps
the inputs monotonic whenever the cell is not precharging. The project
judges those tables itself with ``python3 -m pindo.benches.precharge_arcs
pindo_domao21u_1 --corner CORNER``, which ``make precharge-arcs`` runs at tt
and ss as part of ``make check``. It writes its own stimulus and ``.meas``
statements, and shares with the characteriser only the corner header, the
number and PWL formatting and the batch runner.

Each arc and grid point is one ngspice run on build/extracted/NAME.spice.
The side states are every data-low state that the arc's ``when`` allows,
(A1, A2) at 00, 01 or 10 with B1 low, one instance of the cell each, with
its own supply and input sources and the grid load on X. The shared clocks
start low, so the run starts precharged. CLK and then CLK2 rise, B1 pulses
high for 3.6 ns so that X evaluates, the clock that the side state holds
low falls while B1 still holds ``dyn`` low, and B1 falls. The measured
clock falls 1.5 ns later, on a straight ramp whose 20 to 80% time is the
table's slew index. The side state is thus the hold state (CLK low, CLK2
high) for the CLK2 arc and CLK high with CLK2 low for the CLK arc. Every
state on the way is checked against the cell's ``legal`` expression before
the deck is written.

Delay and transition come from ``.meas`` statements at the library's own
thresholds. The energy is the charge drawn from the instance's supply from
the edge to 3 ns plus 20 ns per pF after the ramp, times VDD, less the
leakage over that window. X falls, so no load term is taken off. The
leakage is the supply current at the operating point at time 0, which is
the precharged state after the edge with the same pins. A transient window
would not serve, because with A1 high the stack node ``n1`` is still
charging 30 ns after the edge (2 to 25 nA at tt). X must be above 90% of
VDD from the end of evaluation to the edge and below 5% at the stop, or the
run fails.

The Liberty entry of each table is compared with the figures of the side
state with the largest delay. The limits are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty table
     - Limit
   * - delay
     - ``cell_fall`` of the clock's timing group
     - within 5% or 2 ps
   * - transition
     - ``fall_transition`` of the same group
     - within 5% or 2 ps
   * - energy
     - ``fall_power`` of the clock's internal_power group
     - within a factor of 1.35

The command prints one line for each point and figure with both values and
its verdict. It exits non-zero on any miss, and on any file, cell, table or
measure that is missing or cannot be read. The points are the screen point
(slew index 3 and load index 3, 329 ps and 64.8 fF) and the grid corner with
the slowest clock and the lightest load (index 6 and 0, 2.507 ns and 1 fF).
The figures of ``make precharge-arcs`` on the committed Liberty are given in
the table below, as Liberty and ngspice values. Delays and transitions are
in ps and energies in fJ.

.. list-table::
   :header-rows: 1

   * - Arc and point
     - Delay
     - Transition
     - Energy
   * - tt, CLK2, 329 ps, 64.8 fF
     - 378.8 / 378.3
     - 284.6 / 284.6
     - 19.51 / 19.47
   * - tt, CLK2, 2.507 ns, 1 fF
     - 152.6 / 151.7
     - 72.5 / 72.6
     - 19.46 / 19.46
   * - tt, CLK, 329 ps, 64.8 fF
     - 400.0 / 400.7
     - 284.6 / 284.6
     - 16.36 / 16.43
   * - tt, CLK, 2.507 ns, 1 fF
     - 224.8 / 227.4
     - 85.8 / 85.5
     - 16.88 / 16.94
   * - ss, CLK2, 329 ps, 64.8 fF
     - 594.4 / 593.4
     - 474.3 / 474.3
     - 15.64 / 15.58
   * - ss, CLK2, 2.507 ns, 1 fF
     - 413.7 / 411.9
     - 94.1 / 94.3
     - 15.20 / 15.19
   * - ss, CLK, 329 ps, 64.8 fF
     - 610.6 / 611.9
     - 474.3 / 474.3
     - 13.22 / 13.29
   * - ss, CLK, 2.507 ns, 1 fF
     - 501.5 / 505.8
     - 111.3 / 110.7
     - 13.04 / 13.11

Every figure passed. The largest difference is the CLK delay at the grid
corner, 1.2% (2.6 ps) at tt and 0.8% (4.3 ps) at ss, which passes on the 5%
share. A1 high with A2 low was the slowest side state at every point,
because ``dyn`` then also charges ``n1``. At the grid corner it was 36 to
48% slower than the other two at tt, so a table taken from any other side
state would miss. ``make precharge-arcs`` took 35 s with two workers.

The delay at the grid corner also depends on how the side state was
reached, which the ``when`` does not fix. In a probe (not part of CI) that
discharged ``dyn`` through A2 instead of B1 for the A1-high side state, as
the characteriser does, both delays at the grid corner fell by 4.8 ps at tt
and 6.3 ps at ss, and the CLK2 table entry at tt was then 3.9% above the
simulation. At the screen point the change was 1.4 ps or less. The check
keeps the B1 pulse because it gives the slower delay.

6.4 Charge sharing and switch point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The droop figures of run CI-13 are given in the table below, in mV and V,
for every cell with a stack node. Only pindo_domao22_1 has rows: droop of at
most 50 mV and a margin of at least 0.30 V, at tt and ss. The other cells
are printed by ``make droop`` and judged by nothing (design review, N5).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Clock
     - droop_mv (CLK high)
     - edge_droop_mv
     - margin_v
     - x_peak_mv
   * - pindo_domand2_1
     - tt
     - 2.0 GHz
     - 93.4
     - 93.4
     - 0.453
     - 1.6
   * - pindo_domand2_1
     - ss
     - 1.0 GHz
     - 100.4
     - 100.4
     - 0.392
     - 1.9
   * - pindo_domao21_1
     - tt
     - 2.0 GHz
     - 69.7
     - 75.1
     - 0.471
     - 1.5
   * - pindo_domao21_1
     - ss
     - 1.0 GHz
     - 66.9
     - 72.8
     - 0.419
     - 2.9
   * - pindo_domao21u_1
     - tt
     - 1.0 GHz
     - 13.7
     - 59.9
     - 0.487
     - 4.7
   * - pindo_domao21u_1
     - ss
     - 0.5 GHz
     - 12.0
     - 60.2
     - 0.432
     - 6.3
   * - pindo_domao22_1 (rows)
     - tt
     - 2.0 GHz
     - −2.3
     - 121.1
     - 0.425
     - 5.0
   * - pindo_domao22_1 (rows)
     - ss
     - 1.0 GHz
     - −0.2
     - 121.1
     - 0.371
     - 7.1

With MP3 and MP4, n1 and n2 start cycle 2 at VDD, and ``dyn`` never falls
below VDD while CLK is high. The rising upper inputs even lift it by up to
2.3 mV, which signoff is told to take as printed (``as_printed``). Without
them the same bench gives 165.6 and 165.8 mV (section 6.2, the fault). The
lowest ``dyn`` of pindo_domao22_1 comes at the end of the window instead,
as CLK, A1 and B1 fall together through their 40 ps edges: the falling
gates couple ``dyn`` down by 121 mV while the precharge PMOS is only
starting to conduct.
This is not charge sharing, it happens as the cell enters precharge, and
the margin row holds it at 0.37 V over V_M at ss (design review, N11). In
the AND2 the lowest ``dyn`` is the sharing dip itself, 93 and 100 mV, close
to the 104 and 103 mV of the N5 probe. The unfooted cell droops least while
its clock is high, and its lowest ``dyn`` also comes on the clock's edge.

V_M of every cell is given in the table below, from ``make switch-point``
in run CI-13. Every cell has the same 2.20/0.55 um output inverter, so the
figure is the same to 1 mV. V_M lies above VDD/2, as the 4:1 skew sets it.

.. list-table::
   :header-rows: 1

   * - Cell
     - V_M tt
     - V_M ss
   * - pindo_dombuf_1, pindo_domor2_1, pindo_domand2_1, pindo_domao21_1,
       pindo_domao21u_1, pindo_domao22_1
     - 0.654 V (VDD 1.20 V)
     - 0.588 V (VDD 1.08 V)

The sharing study of pindo_domao22_1 in run CI-13 is given in the table
below. C_Int is n1 and n2 together, so each stack node is about 4.2 fF, of
which the Metal1 riser to MP3 or MP4 is part.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - C_Int
     - 8.35 fF
     - 8.54 fF
   * - C_Dyn
     - 7.85 fF
     - 7.86 fF
   * - Vtn
     - 0.486 V
     - 0.468 V
   * - Equation (2.5), ``dyn`` and droop
     - 0.441 V, 759 mV
     - 0.416 V, 664 mV
   * - Equation (2.6), ``dyn`` and droop
     - 0.582 V, 619 mV
     - 0.518 V, 562 mV
   * - Simulated as built, droop with CLK high and with the edge
     - −2.3 mV, 121.1 mV
     - −0.2 mV, 121.1 mV
   * - Simulated with n1 and n2 started at 0 V, the same
     - 125.9 mV, 133.3 mV
     - 110.5 mV, 127.1 mV

C_Int is as large as C_Dyn, so equation (2.5) falls outside its own
condition (a drop below Vtn) and equation (2.6) is the one that applies.
Both predict a ``dyn`` below V_M, and the simulated run with n1 and n2
discharged droops by a fifth of that. The equations leave out the keeper,
which is on while X is low, and the rise of A1 and B1 over 40 ps, during
which the keeper and the coupling of the rising gates work against the
drop. No agreement is asked (design review, R12). C_Int and
C_Dyn by charge are checked against small-signal capacitance at the same
bias within 25% in tests/test_benches_sharing.py, on pindo_domand2_1 and
pindo_domao22_1 at tt. A probe with that test's code (not part of CI) found
them within 0.03% on both cells. The equations are checked against a hand
calculation in the same file.

7 Run budget
------------

CI must finish within 60 minutes on a two-core machine. The split planned in
section 9 of the pindo specification and the measured ones are given in the
table below. Run CI-14 is ``bash .ci/run`` on a fresh clone of commit
73fd3bf with an empty HOME and a copy of the shared lock beside it, held to
two cores of the build machine by ``taskset -c 0,1``, and with pytest
uninstalled first so that ``make`` had to install it. It exited 0 after
891 s (14.9 minutes). Run CI-13, with every transient at a fixed 1 ps step,
took 3236 s on the same kind of set-up. Both built and benched the six
release 1 cells, so the rows for parts not built yet are empty.

.. list-table::
   :header-rows: 1

   * - Step
     - Count
     - Planned minutes
     - CI-13
     - CI-14
   * - Python packages, generation, rule deck
     - 6 cells
     - 1
     - 30 s
     - 21 s (the 323 s build step less characterisation). No rule deck yet
   * - Characterise
     - 27 arcs × 2 corners × 49 points, one process per arc and corner
     - 10
     - 2496 s
     - 302 s
   * - Step study and between-points check
     - three arcs of pindo_domao21_1 at ss at 1 ps
     - 4
     -
     - 85 s. No between-points check yet
   * - Block place and route
     - about 150 instances each for pindo_hc8 and its kit twin
     - 6
     -
     - not built yet
   * - pytest and own benches at ff and fh
     - 1355 tests in CI-14, hold at fh on 6 cells, taper study, droop on 3 cells, switch point of 6 cells, sharing study, precharge arcs of pindo_domao21u_1
     - 4
     - 261 s
     - 208 s: 142 s for pytest and 66 s for the benches
   * - signoff's own checks and the project benches inside it
     - drawn and models checks, 17 benches at 2 corners on 6 cells
     - 9
     - about 450 s
     - 271 s for the whole ``signoff run`` and the kit table
   * - Upset bench
     - about 1,500 transients
     - 14
     -
     - not built yet
   * - Block, extracted critical slice, 20 vectors at ss
     - one run
     - 4
     -
     - not built yet
   * - Faults
     - 3
     - 1
     - 12 s
     - 8 s for keeper_gate_cut and no_internal_precharge, inside signoff
   * - Margin
     -
     - 7
     -
     -
   * - Total
     -
     - 60
     - 3236 s
     - 891 s

The steps of ``make check`` after pytest print no time of their own, so the
benches, the step study and signoff are split by the times of their files
in build/. The characterisation time of each cell in CI-14 is listed in the
table below, as the characteriser prints it, with the seconds per arc and
corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - tt
     - ss
     - Per arc and corner
   * - pindo_dombuf_1
     - 3
     - 12.2 s
     - 13.2 s
     - 4.2 s
   * - pindo_domor2_1
     - 4
     - 18.4 s
     - 18.4 s
     - 4.6 s
   * - pindo_domand2_1
     - 4
     - 16.6 s
     - 16.9 s
     - 4.2 s
   * - pindo_domao21_1
     - 5
     - 28.6 s
     - 30.1 s
     - 5.9 s
   * - pindo_domao21u_1
     - 5
     - 32.5 s
     - 30.7 s
     - 6.3 s
   * - pindo_domao22_1
     - 6
     - 42.1 s
     - 42.5 s
     - 7.1 s
   * - All
     - 27
     - 150.4 s
     - 151.8 s
     - 5.6 s

Characterisation took 302 s, 5.6 s an arc and corner on two cores against
46.2 s in CI-13. That is 12% of CI-13's time, but the two runs differ in
more than the step, because the fixed 1 ps runs of run STEP-1 (section 5)
took 1510.9 s on this machine against CI-13's 2496 s. The ratio measured
side by side, 20.1% in STEP-1, is the figure that holds characterisation to
a quarter of its 1 ps time. Cells with more than one candidate side state
still first run each candidate at one grid point.

signoff ran its checks side by side in CI-14. The times it reported for each
check are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Check
     - Seconds
     - Work
   * - drc
     - 25
     - kit deck on the six cells
   * - abutment
     - 42
     - side-by-side junctions of the six cells with each other and three kit cells, every pair and flip
   * - logic
     - 102
     - 25 items at tt and ss, pindo_domao21u_1 on a sample of its vectors with its ``legal`` expression
   * - arcs
     - 227
     - 202 items: table entries, capacitances and leakage states at tt and ss
   * - spec
     - 263
     - fmax, hold and droop on six cells and the five kit decks at tt and ss
   * - faults
     - 8
     - keeper_gate_cut and no_internal_precharge: layout rebuilt from the patched recipe, extracted, the failing row at tt and ss
   * - lvs, pex, lef, original, rebuilt, liberty, lock
     - 2 or less each
     -
   * - routed
     - 0
     - not run, no block yet

The checks overlap, so their seconds add up to more than the whole run.

8 Sign-off state
----------------

In run CI-14 signoff ended with SIGNOFF OPEN, as in CI-13. lock, drc,
abutment, lvs, pex, lef, original, rebuilt, logic, liberty, arcs and faults
passed for the six release 1 cells, and their 26 binding spec rows passed at
tt and ss. The arcs check passed all 202 items on the Liberty of the
per-point steps. Every
other item that failed is on the pending list (signoff/pending). The open
checks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Check
     - State in CI-14
     - Reason
   * - spec
     - open, 26 of 47 rows pass
     - the upset bench, the rule deck and the block are not built yet
   * - routed
     - open
     - block pindo_hc8 not built yet
   * - goals
     - not applicable
     - no goal with a bound

The arcs check passes pindo_domao21u_1 without simulating its two precharge
arcs or the energy of X, because no input sequence that its precharge rule
allows shows them (section 5). The project's own re-check of those tables
passed in CI-14, and the item stays on the pending list with a reason that
starts with "tool:" (design review, N10).

Run CI-12, on commit 9a9a062 with the same figures, ended with exit 2,
because the keeper_gate_cut patch no longer applied to the refactored
recipe of pindo_dombuf_1 and signoff's faults check failed. The keeper
jumper was given its own helper, so the patch removes that one line again,
and CI-13 passed both faults.
