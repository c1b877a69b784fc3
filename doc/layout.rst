Drawing the core
================

The core is drawn by layout/intank_core.tcl, which places the kit's Magic generators and wires
them with painted boxes and vias. ``make layout`` runs it in an empty folder and adds the resistor
markers (layout/markers.py), and ``make extraction`` (part of ``make all``) takes signoff's
extraction of that GDS and folds its fingers (layout/fold.py). The fold gives every device the
name and the drain and source of its schematic instance (xosc_xm1 for xosc.xm1, as Magic names
the nets), so that the benches probe the extraction as they probe the schematic
(benches/runner.py, ``inner``).

What is drawn
-------------

Every device of the drawn core's schematic (build/netlist/drawn/intank_core.spice) is drawn at its
present size. The floorplan closes each RF current at the transformer pin it belongs to, because
Magic extracts no inductance and every micrometre between a capacitor and its pin adds series
inductance that the schematic does not see.

================================  ==================================================================
Part                              Where it is drawn
================================  ==================================================================
Transformer pins                  gate, gb, source, source_tank, tail, drain, vdd and out on the west edge
M1 and its replica                one row of four 50-finger devices with a 2-finger replica at each end, at the west edge
Drain tank                        CD and CZ over M1's drain bar, which is stacked up to TopMetal1
Output capacitors                 CO (fixed) and CS (switched) beside CD and CZ; out on TopMetal2 to its pin
vdd decoupling                    the array above the drain strip, its first unit on the vdd pin
gb decoupling                     the second array, joined to gb on TopMetal2 and a Metal5 strap down the west edge
C2 and the tail bypass            west and south of the tail rows, bottom plates on the rows' stacked source bars
Tail switch ST and source MT      rows just south of M1, their vss returned on TopMetal2 to the decoupling's vss sheet
Switches, bias and logic          one device row, the hold switches and the banks' switches first, nearest M1's gate
Bank units                        rows of cap_cmim under their switches, a dummy on vss at each end
Control pins                      on metal4 tracks at the channel's east end
================================  ==================================================================

The small devices stand in one row under a channel of metal4 tracks, one a net, with the bank
bits' tracks lowest. Each control pin's divider (Design notes, Bank switch gates under vddl) stands
in the row just ahead of the devices it drives, so that the long tracks from the east pins carry
the pins and only short tracks carry the divided levels. The shunt's two 60 um segments stand side
by side, joined at their lower heads. The tail switch's gate bar carries range's divided level to
its track, so range has its pin at the east end with the others. bias_en runs between vref and vddl, because beside en it took up en's edge
behind its 500 ohm pin source (Design notes, bias_en beside en). The capacitors of gate_bias sit
over the channel, and so do CE and CL, the en inverter's output and floor capacitors. RM is drawn as four segments
of 37.5 um and RT as two of 55 um. Each fine bit's switch is one device of 1.34 um fingers, as each
coarse bit's is one of 2.475 um fingers.

The generator draws the fine unit without a Vmim, which the kit's deck requires (MIM.h), so the
script paints mimcc over that cell's MIM. Metal5 or TopMetal1 wider than 30 um where no MIM stands
fails Slt.c, so the decoupling plates are joined only over their units. The sizes of the strip's
capacitors come from one list at the top of the script (strip_caps), which must follow the
schematic's values.

The drawn core's own configuration is signoff/intank_core.toml. Its schematic is the core
without the estimated wire loads of the schematic-only netlist, which the drawing replaces, and its
one row judges the low-range tail current of the core alone on the folded extraction
(benches/core_tail.sp, windings as DC shorts).

====================================================  ==================================================
``signoff run signoff/intank_core.toml``              Result
====================================================  ==================================================
DRC, the kit's deck                                   pass
LVS against the core without its wire loads           pass
Extraction (signoff extract, then layout/fold.py)     815 transistors in, 12 shorted dummies dropped, 32 out
core_tail, typical / slow_cold / fast_hot             2.822 / 2.607 / 3.076 mA (2.32 to 3.14 mA)
Fault: coarse bits 2 and 3 crossed in the drawing     caught by LVS
Area                                                  370,603 um2
Verdict                                               SIGNOFF PASS
====================================================  ==================================================

The layout fault (tests/faults/coarse_bits_crossed.patch) draws eight units on bit 2's track and
four on bit 3's. ``make all`` runs signoff extract, which refuses a drawing that LVS does not
match, so a drawing slip can only be caught by LVS itself (doc/design_notes.rst, Drawing slips
that LVS catches).

Straps
------

ip/intank.spice puts each drawn strap between the core and a transformer terminal as a series
inductor, from the straight-strap estimate L = 0.2 l (ln(2 l / (w + t)) + 0.5) nH with l in mm.

==================  ================================================================  ========
Strap               Drawn                                                             L (nH)
==================  ================================================================  ========
Lgate               gate bar, Metal2 1.0 um wide, 79 um                               0.082
Lgb                 TopMetal2 20 um wide, 400 um from the gb array, then Metal5 14    0.36
                    um wide, 65 um
Lsource             source bar, Metal2 and Metal3 1.6 um wide, 79 um                  0.076
Lsource_tank        C2's own strap, TopMetal1 12 um wide, 44 um                       0.02
Ltail               tail switch drain bar, Metal3 1.6 um wide, 77 um, and its         0.185
                    return through the stacked source bar and TopMetal2
Ldrain              drain bar, Metal3 to Metal5 1.6 um wide, 79 um                    0.07
Lout                TopMetal2 4.3 um wide, 130 um from CZ and Co to the pin           0.10
Lvdd                TopMetal1 26 um wide, 50 um from the vdd array to the pin         0.02
==================  ================================================================  ========

Extraction
----------

The extraction is capacitance only. Its wiring capacitance on the RF nets, summed from the folded
netlist of this tree (make extraction), is:

============  ===========  =====================================
Net           Wiring (fF)  Largest parts (fF)
============  ===========  =====================================
gate          354          gb 118, vss 118, drain 37, vdd 18
gb            528          vss 267, gate 118, vdd 104
source        206          drain 142, vss 22, gate 18
drain         248          source 142, gate 37, vss 25
tail          534          vss 443, range 41, nbias 39
out           57           vss 36, drain 13
============  ===========  =====================================

The gate's 354 fF sits in the tank with the fixed gate capacitor CG, which is sized for it. The
metal resistance of the straps and tracks is not extracted. The longest track that carries RF
current is nco, from CS's bottom plate to the Co switch SC in the device row (about 500 um of
metal4 0.4 um wide), so the switched part of Co sees more series resistance than the simulations
include.

The drawing at RF
-----------------

signoff/intank.toml has the layout key, so every row of the IP is simulated on the folded
extraction with the straps above. The first floorplan had the decoupling arrays 175 and 395 um
from their pins (0.20 and 0.46 nH) and CD on a 1 um track to vdd, and with those straps the high
range did not start. The present one puts every tank capacitor at its pin, and the loop was tuned
again for the straps (doc/design_notes.rst, Retune for the drawn straps).

What follows was found on throw-away cells (a 208-finger M1-like row and a cell holding every
device kind), checked with the kit's KLayout deck on one thread and with ``signoff run`` on a
scratch analog configuration. None of it is the core itself.

Running Magic
-------------

The script starts with ``load intank_core -silent``, ``box 0 0 0 0`` and ``units microns``, and
ends with ``gds write intank_core``. Each device is placed with the box at the target first, then
``getcell $cell child 0 0 parent X Y``, which puts the generator's origin at (X, Y). Magic returns
0 after an error in its script and simply stops, so the make rule checks the log and the GDS.
``load`` also reads any intank_core.mag left in the current folder, so the script never saves one.

Layers in the script are metal1 to metal5, metal6 (TopMetal1), via1 to via4, via5 (TopVia1) and
mimcap. A via is painted as the enclosed area: a 0.2 um square of via1, via2 or via3 gives one
0.19 um cut, and the metal on both sides must reach 0.05 um beyond it on two opposite sides. Every
lower-metal pad must be at least 0.4 um square (minimum area 0.144 um2). via5 needs a 0.62 um square
and TopMetal1 is at least 1.64 um wide.

Transistors
-----------

``magic::gencell_makecell sg13g2::sg13_lv_nmos w 2.5 l 0.13 nf N m 1 guard G conn_gates 1 botc B``
gives a device whose w is one finger's width. Its origin is at the middle of the fingers, and the
geometry below held for every width tried (y is measured from the origin, w is the finger width).

================================  ======================================================
Feature                           Position
================================  ======================================================
Source and drain strip k          x = (k - N/2) 0.51 um, drain for even k (both ends drain for even N)
Strip on metal2                   0.2 um wide, via1 along its whole length
Diffusion, botc 0                 y from -w/2 - 0.095 to w/2 - 0.095
Strip metal2, botc 0              y from -w/2 + 0.04 to w/2 - 0.23
Gate strap, botc 0                metal1 and metal2, y from w/2 - 0.02 to w/2 + 0.27 on top only
Gate straps, both contacts        at y = +/-(w/2 + 0.075 to w/2 + 0.365), strips within +/-(w/2 - 0.135)
================================  ======================================================

With ``guard 1`` the generator draws its own ring. With ``botc 0`` that ring lands too close to the
diffusion on the open side and fails pSD.i and pSD.j, so a single device with a ring keeps both
gate contacts and brings its source and drain out on metal3 through via2 on the strips. A gate strap
has via1 bumps 0.045 um beyond its body, so a metal2 exit from it must cover the bumps (start at the
strap body and span all of them) or keep 0.21 um away.

A shorted dummy (all four terminals on vss) is dropped by LVS and by the fold, so dummies at the
ends of a row are tied to the ring with metal1: the strips down to it and the gate strap up to it.

Multi-finger row with a replica
-------------------------------

M1 is best drawn as one row of ``guard 0, botc 0`` devices inside one ring painted in the script
(psubdiff 0.5 um wide, psubdiffcont 0.16 um wide, metal1 over it), in the order dummy, replica,
main devices, replica, dummy. Neighbouring devices are placed (N_left + N_right)/2 + 1 strip
pitches apart, so the diffusion gap is 0.21 um and the finger pitch runs on across it with one
finger missing. Every finger of the replica then sees the same neighbours as a main finger.

================  ==================================================================================
Net               Wiring
================  ==================================================================================
Source            odd strips go down on metal2 across the ring to a metal2 bar below (stack metal3 on it for current)
Drain             via2 on even strips, metal3 up over the gate strap and ring to a metal3 bar above
Gate              metal2 box over all main straps, up to a metal2 bar above the ring that leaves sideways under the drain strips
Replica           its drain strips stop at its strap, a metal3 pad joins them to via2 on the strap, and via3 to a metal4 line joins both ends
Dummies, ring     metal1 to the ring, which is vss
================  ==================================================================================

A 208-finger row (two dummies and two replicas of 2 fingers, four main devices of 50) drew in
4 s and passed the kit's deck. Magic extracts it as one transistor a finger.

Capacitors
----------

``sg13g2::cap_cmim w W l L nx X ny Y`` gives the top plate on TopMetal1 over the MIM (label C1)
and the bottom plate on Metal5, 0.6 um larger on every side (label C2). Units sit on a
W + 1.8 um pitch around the origin. ny rows of one column are joined by the generator and
columns stay separate, so a bank is an ``ny 1`` row of equal units whose bottom plates are joined
per bit (metal5 across the gap) and taken down a via stack to the switch drain below the bit.
Edge dummies have both plates on vss (TopMetal1 to a metal5 tab through via5), which LVS drops.

The kit's deck refuses a MIM larger than 5625 um2 (MIM.g), so no single cap_cmim may exceed
75 um by 75 um, although the generator draws larger ones without a warning. A 2 by 2 array of
75 um units passed and an 81.6 um device failed MIM.g. The schematic's
81.6 um capacitors (the gb filter and the tail bypass) must be split. Decoupling of tens of pF is
an array of a few 75 um units (about 8.5 pF each).

Resistors
---------

``sg13g2::rppd w W l L bar 0`` and ``sg13g2::rhigh w W l L bar 0`` put the body along y about the
origin. Each head is a metal2 pad at y = +/-(L/2 + 0.055 to L/2 + 0.425), labelled R1 on top and
R2 below, and the ring (label B) has its contacts at y = +/-(L/2 + 0.91 to L/2 + 1.07). ``bar 1``
fails CntB.h1.

Magic writes neither kind with EXTBlock (111/0) nor rhigh with nSD (7/0), so they are not devices
to LVS. layout/markers.py adds both 0.18 um around the body and heads, in every cell named by the
generator (rppd_* or rhigh_*), and refuses a PolyRes shape anywhere else. With the markers the
cell passes the deck, Rhi.b included.

Extraction and fold
-------------------

signoff's extraction writes one transistor a finger, with source and drain swapped on every other
finger. layout/fold.py joins fingers that share all four nets, model, length and finger width
into one device with ng, adding w and the junction areas and perimeters side by side (a swapped
finger gives its as to the fold's ad), drops shorted dummies and adds pre_layout=0. Where the
source or drain is the bulk net it becomes the source, otherwise the first finger's orientation
is kept. The throw-away cell went from 22 transistors to 5.

signoff extract refuses to run while the configuration's ``extracted`` file is missing, so the
core's configuration names it through a variable that the make rule empties:

.. code-block:: toml

   [vars]
   folded = "build/layout/{cell}.spice"

   [library]
   cells = ["intank_core"]
   layout = "build/layout/{cell}.gds"
   schematic = "build/netlist/{cell}.spice"
   extracted = "$folded"

On the throw-away cell, signoff accepted the folded netlist (LVS, capacitance and benches) and
refused a copy with one width doubled.

Simulation cost
---------------

A 100 ns transient at a 4 ps maximum step of the throw-away cell, on one thread, took 5.6 CPU-s
on its schematic (5 transistors), 19.1 CPU-s on signoff's extraction (22) and 5.4 CPU-s on the
folded one (5), with the drain's mean voltage equal within 0.02 mV. The machine was shared with
other simulations, so the times are good to about 10%.
