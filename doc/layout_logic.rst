Digital part
============

The digital part of ``pfd_cp`` is the cell ``pfd_cp_logic``, drawn by ``layout/pfd_cp_logic.tcl``. It
holds the control inverters, the enable gates of the four pump units (the ``Xand`` and ``Xnand`` kit
cells of ``Xen0`` to ``Xen3``), the phase detector flip-flops, the reset gate and its four delay stages,
and the pulse path from the two pulse gates to the four switch drivers. The analog part and the
switches are drawn in ``pfd_cp`` itself. The kit cells are placed from the PDK's ``sky130_fd_sc_hd``
layouts. The delay stages, splitters and drivers are drawn by the script as row cells of the same
height, rails and well as the kit cells, with a tap cell in every group. Each switch driver is two
two-finger inverters that share their middle source, with metal1 joining the two drains. The pulse
gates are ``and2_4`` cells.

The script defines ``pfd_cp_logic::draw``, which builds the cell in the running Magic session and
returns to the cell that was being edited. Run on its own, it writes ``build/layout/pfd_cp_logic.gds``
and prints the cell size and the drawn length of each pulse path net::

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pfd_cp_logic.tcl

Floorplan
---------

The cell has two rows of 2.72 um. The lower row holds the control gates at the west end and the
flip-flops, reset gate and delay stages to the east. The upper row holds the pulse path above the
flip-flops. Wiring uses li1 and metal1 inside the cells, metal1 in the three channels (below, between
and above the rows) and metal2 across the rows. Every metal2 wire is vertical. The script refuses
to draw two nets whose metal2 comes within 0.4 um of each other, or two trunks that overlap on one
track.

The UP half of the pulse path is mirrored about the middle of the flip-flop pair to give the DN half,
and the flip-flops are mirrored about the same axis. The reset gate is placed with its A1 and A2 pins
on either side of that axis, so that ``qup`` and ``qdn`` are drawn alike on one shared track. Each
splitter has its drivers on both sides so that ``up_t`` and ``up_c`` have the same span on one track.
Every driver output runs straight up to its pin.

======================================= ========== ========================================
Nets                                    Drawn      Extracted capacitance (each)
======================================= ========== ========================================
``qup``, ``qdn``                        13.73 um   4.07 fF, 3.87 fF
``up_pulse``, ``dn_pulse``              10.45 um   3.67 fF
``up_t``, ``dn_t``                      5.38 um    2.64 fF
``up_c``, ``dn_c``                      5.38 um    2.42 fF, 2.43 fF
``upd``, ``upb``, ``dnb``, ``dn``       2.92 um    9.25, 9.56, 7.64, 8.92 fF
======================================= ========== ========================================

The lengths are metal1 and metal2 centre lines printed by the script. The capacitances are the
wiring capacitances of the extracted ``pfd_cp`` (``signoff extract``, capacitance only, 2026-12-21)
and include the cells' own li1. The four switch gate nets also carry their wiring in the pump up to
the switches. ``qup`` and ``qdn`` differ by their neighbours' coupling.

Pins
----

Pins are metal2 pads of 0.3 by 0.6 um at the cell edge, labelled as ports. Read their positions
with ``findlabel``. ``pd`` and ``cal`` have a pin on each edge, on one vertical wire, and
``findlabel`` returns one of the two. The list ``pfd_cp_logic::pins`` holds every edge pin as net,
edge and centre x after ``draw``. The north pins are at least 0.915 um apart, centre to centre.

======= ===== ============ ======= ===== ============
Pin     Edge  Centre x     Pin     Edge  Centre x
======= ===== ============ ======= ===== ============
pd      N, S  2.530        enb2    N     17.245
cal     N, S  3.450        en3     N     20.010
pdb     N     4.585        enb3    N     20.925
calb    N     5.965        upd     N     25.990
cp0     S     6.670        upb     N     32.430
en0     N     8.510        dnb     N     43.930
enb0    N     9.425        dn      N     50.370
cp1     S     10.350       ref     S     22.315
en1     N     12.190       fb      S     54.045
enb1    N     13.105       vdd     W, E  0.3 to 0.9, 56.14 to 56.74
cp2     S     14.490       vss     W, E  1.2 to 1.8, 55.24 to 55.84
en2     N     16.330
cp3     S     18.170
======= ===== ============ ======= ===== ============

Positions are in um from the cell's lower left corner. The cell is 57.04 by 12.00 um. North pads
span y 11.4 to 12.0 and south pads y 0 to 0.6. The south pins are ordered to suit the layout, with
``ref`` and ``fb`` under the two flip-flops.

Supplies and keep-out
---------------------

The row rails are metal1, joined to metal2 straps 0.6 um wide that run the full height of the cell at
both ends. Connect ``vdd`` and ``vss`` at both ends. The cell uses li1, metal1 and metal2 only, so
metal3 and above may cross it. Keep other metal2 and metal1 outside the cell boundary, and keep
other nwell 1.27 um from the rows (the row nwell ends 2.1 um inside the west and east edges).

Checks
------

The cell is checked inside ``pfd_cp`` by ``signoff run signoff/pfd_cp.toml --only drc,lvs,pex``
(2026-12-21, after the ``and2_4`` pulse gates and the four-finger drivers).

================================================ ======================= ============
Check                                            Result                  Time
================================================ ======================= ============
``drc`` (KLayout deck, Magic's full rules)       no errors               8 s
``lvs`` (Magic and netgen)                       circuits match          3 s
``pex`` (capacitance only)                       2,011 fF of wiring      3 s
Drawing and writing the GDS of ``pfd_cp``        144.3 x 122.7 um        1.0 s
================================================ ======================= ============
