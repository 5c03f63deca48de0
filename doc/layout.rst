Layout of pfd_cp
================

``pfd_cp`` is the one drawn block of Spikel. ``layout/pfd_cp.tcl`` paints every transistor, tap ring,
MIM capacitor and wire of the pump and the dummy-node buffer at coordinates that it computes, and places
the phase detector and switch drivers as the cell ``pfd_cp_logic``, which ``layout/pfd_cp_logic.tcl``
draws from the kit's ``sky130_fd_sc_hd`` layouts. There is no router and no generator beyond the
script itself. Transistors are drawn with the spacings of the kit's own Magic device generator.

.. image:: plots/pfd_cp_layout.png
   :alt: pfd_cp layout, metal and diffusion layers

The block is 144.3 um by 122.7 um, and its layout covers 17,709 um\ :sup:`2`.

Floorplan
---------

The pump is on the west and is built as four rows, north to south:

#. The source row: 19 columns, each a 20/2 mirror device above its 10/0.5 cascode.
#. The PMOS middle row: the steering switches, the cascode bias, the power-down clamps, the
   preset gate and the PMOS half of every unit select.
#. The NMOS middle row, column for column under the PMOS middle row.
#. The sink row: 19 columns, each a 4/0.5 cascode above its 4/2 mirror device.

In each unit column the mirror's drain and the cascode's source share one metal1 stripe, so the
internal node of a unit has no other wire. The rows of the two middle rows line up, and the four
steering switches stand side by side in the middle of them, under the middle unit column. The select
switches of code bits 0 and 1 are to the west of them, and those of bits 2 and 3 to the east.

The buffer is east of the pump, level with the middle rows and the switches. Its PMOS row holds the
bias, the folded stage's current sources and cascodes and the output device, its second row the PMOS
input pair, and its NMOS row the bias, the NMOS input pair, the folded stage's mirror and the output
sink. The 0.5 pF dummy-node capacitor ``Xcdum`` and the 0.5 pF Miller capacitor ``Xcc`` stand over
the buffer's rows, one above the other.

``pfd_cp_logic`` is under the pump's west half. Each of its north pins rises on its own metal3 line
into the middle rows and the sink row.

Wiring
------

Every device terminal reaches a horizontal metal2 track, either over the device's own diffusion or in
the channel above or below its row. A net with tracks in more than one row has a vertical metal3 spine
east of the pump, and the buffer has spines of its own on its west side. The eight nets that the pump
and the buffer share (``vdd``, ``vss``, ``cpout``, ``vbuf``, ``vcn``, ``vcp``, ``pd``, ``pdb``) join
the two sets of spines on metal4 above the buffer. Large devices are drawn as parallel fingers of 10 um
or less, which LVS merges back into the schematic's device.

Matching
--------

Each unit row holds 17 unit columns between two end dummies. Every code bit has its centroid on the
middle column, and the reference sits beside it. The source row has a third dummy where the sink row
has the reference sink unit ``Xref_snk``, so that both rows have the same pitch (3.4 um) and order.

====== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Row    1       2       3       4       5       6       7       8       9       10      11      12      13      14      15      16      17      18      19
====== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
source dummy   bit 3   bit 2   bit 3   bit 1   bit 3   bit 2   bit 3   refP    bit 0   dummy   bit 3   bit 2   bit 3   bit 1   bit 3   bit 2   bit 3   dummy
sink   dummy   bit 3   bit 2   bit 3   bit 1   bit 3   bit 2   bit 3   refN    bit 0   ref_snk bit 3   bit 2   bit 3   bit 1   bit 3   bit 2   bit 3   dummy
====== ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

``refP`` is ``XrefP_m`` with ``XrefP_c``, and ``refN`` is ``XrefN_m`` with ``XrefN_c``. A dummy column
has every terminal on its rail, so LVS drops it and the schematic does not carry it.

The UP and DN paths are drawn alike. ``XswP_dum`` and ``XswP_out`` stand side by side over
``XswN_dum`` and ``XswN_out``, and ``psum`` and ``nsum`` each run on one track over their unit row's
cascodes to the same kind of spine. In the buffer, both input pairs are split into two fingers each and
placed in the order 1, 2, 2, 1, and so are the folded stage's current sources and cascodes.

Guard rings and wells
---------------------

The PMOS rows of the pump sit in one n-well inside an N-tap ring tied to ``vdd``. Two N-tap bars cross
that ring, between the source row's mirrors and cascodes and above the PMOS middle row, so that no PMOS
lies more than 15 um from a tap. The NMOS rows of the pump sit inside a P-tap ring tied to ``vss``. The
buffer has three rings: an N-tap ring to ``vdd`` round its PMOS row, an N-tap ring to ``tailp`` round
the input pair's own well (its body is the tail), and a P-tap ring to ``vss`` round its NMOS row.

``vss`` is the only net that taps the substrate, through the P-tap rings and the tap cells of
``pfd_cp_logic``.

Ports
-----

Every port of ``.subckt pfd_cp`` is labelled in the top cell.

================== ====== ============================================
Port               Layer  Where
================== ====== ============================================
``vdd``            metal3 pump spine
``vss``            metal3 pump spine
``icp``            metal3 pump spine
``vmid``           metal3 pump spine
``cpout``          metal3 pump spine
``vbuf``           metal3 pump spine
``ibuf``           metal3 buffer spine
``ref``, ``fb``    metal2 stub below its south pin of ``pfd_cp_logic``
``cp0`` to ``cp3`` metal2 stub below its south pin of ``pfd_cp_logic``
``cal``, ``pd``    metal2 stub below its south pin of ``pfd_cp_logic``
================== ====== ============================================

Building and checking
---------------------

``make layout`` runs the script in Magic in batch and writes ``build/layout/pfd_cp.gds``. It takes under
a second.

While you draw, ``signoff extract signoff/pfd_cp.toml pfd_cp`` matches the layout against
``spice/pfd_cp.spice`` and writes the extracted netlist to ``build/extracted/pfd_cp.spice`` in a few
seconds. ``make extract`` runs ``make layout`` and then that command, whenever a layout script, the
schematic or ``signoff/pfd_cp.toml`` is newer than the extraction, and the make targets of the benches
that simulate the pump run it first. ``signoff run signoff/pfd_cp.toml --only drc,lvs,pex`` runs the
kit's KLayout deck, Magic's full rules, the match and the extraction. ``signoff/pfd_cp.toml`` is the
block's analog configuration, and ``signoff/spikel.toml`` gives ``pfd_cp`` its layout, so every bench
of the loop simulates the extracted block. The schematic carries no estimated wire loads.

``make plots`` redraws ``doc/plots/pfd_cp_layout.png`` from the GDS.

Results
-------

The drawn checks are from ``signoff run signoff/pfd_cp.toml --only drc,lvs,pex``, and the pump
figures from the pump bench of ``signoff/spikel.toml`` in the last clean-clone CI run of 2026-12-21. The pump bench runs the extracted ``pfd_cp``, loaded by the schematics of the loop filter,
the VCO input and the window comparator. Each corner is a nominal run and 20 fixed-seed mismatch
samples.

=============================== ================================================= ==========
Figure                          Value                                             Limit
=============================== ================================================= ==========
DRC                             no errors (KLayout deck and Magic's full rules)
LVS                             circuits match uniquely
``pfd_cp.area_um2``             17,709
``pfd_cp.wiring_fF``            2,011 (capacitance only)
=============================== ================================================= ==========

============== ========== ============ =========== =========== ========== ==========
Corner         Offset,    Worst of 20  Samples     Overlap     Dead-zone  CPU, 21
               nominal    samples      over 120    (ps)        ratio      runs
               (ps)       (ps)         ps                                 (min)
============== ========== ============ =========== =========== ========== ==========
tt_1v80_25C    21.03      80.22        0           334.4       0.915      7.4
ss_1v71_125C   22.84      127.2        1           442.3       0.947      8.2
ff_1v89_m40C   21.24      51.92        0           262.9       0.929      8.3
============== ========== ============ =========== =========== ========== ==========

The limits are 120 ps for the offsets and 0.8 for the dead-zone ratio, so the mismatch row still
fails at ``ss_1v71_125C``. The failure note on the extracted offset spread gives the cause. The
spread comes from the mismatch of the UP and DN widths along the detector, pulse gate, splitter and
driver path, and its largest share is now the kit flip-flops' clock-to-output mismatch.

Before the ``and2_4`` pulse gates and the four-finger drivers, the pump bench on the extraction gave
nominal offsets of 37.14, 42.33 and 37.27 ps, worst samples of 108.8, 169.1 and 79.94 ps and overlaps
of 298.4, 435.3 and 201.0 ps at ``tt_1v80_25C``, ``ss_1v71_125C`` and ``ff_1v89_m40C`` (2026-12-21).
The 21 runs at ``ss_1v71_125C`` took 15.2 CPU minutes then.

The overlap still covers twice the slower switch's turn-on. A copy of the turn-on deck run on the
extracted netlist at ``ss_1v71_125C`` (2026-12-21) gave 70.1 ps for UP and 70.7 ps for DN at 0.40 V,
and 87.3 ps for DN at 1.30 V as the slowest, against 442.3 ps of overlap. The reset delay alone
(``rstb_aoi`` to ``rstb``) was 310.1 ps there.

Planted layout fault
--------------------

``tests/faults/layout_leftover_trunk.patch`` is applied by ``signoff run signoff/pfd_cp.toml`` to a copy
of the project. It leaves an old metal1 trunk of ``qup`` across the whole north channel of
``pfd_cp_logic``, tied to the UP flip-flop's output by a metal2 riser. DRC and LVS still pass, because
the trunk is on ``qup``'s own net. It raises ``qup``'s extracted wiring from 4.1 to 11.3 fF, so the UP
window starts late. On the extraction the pump offset then reads 110.1, 132.4 and 99.1 ps at
``tt_1v80_25C``, ``ss_1v71_125C`` and ``ff_1v89_m40C`` (pump bench by hand, 2026-12-21), and the row
``pump_offset`` fails at ``ss_1v71_125C``. The UP switch's gate line is far less sensitive: 40 fF more
on ``upb`` moved the offset at ``tt_1v80_25C`` only from 21 to 61 ps.
