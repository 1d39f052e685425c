Layout primitives
=================

Every Pegab primitive is built from rows of sg13_hv fingers, one nmosHV or pmosHV PCell of the kit per row. Fingers come in pairs that share a drain stripe, so a unit is two fingers, and each row has one dummy finger at each end with its gate, source and drain on the source net. Gates are contacted on one side of a row and the diffusion stripes are tapped on the other. Every net runs on a horizontal Metal2 bus and ends in a labelled Metal2 pin at the right edge of the guard ring, a closed ring of the kit's ptap1 (NMOS) or ntap1 in NWell (PMOS) with Metal1 over its contacts and a Metal2 strap that carries the B pin. Rows that face one bus channel are offset by half a finger pitch, so their Metal1 taps never meet, and a net with buses in several channels is joined on Metal3 left of the ring.

Each size is listed once in ``cells/sizes.toml`` and is a cell of ``signoff/primitives.toml``. Its xschem wrapper in ``cells/wrappers`` places the primitive's parametric symbol with literal sizes and a ptap1 or ntap1 instance that carries the ring's area and perimeter, with the device bulks on the tap's net, so one schematic serves signoff's LVS and the kit's KLayout LVS. All figures on this page are from ``make test`` (``signoff run signoff/primitives.toml``) on 2026-12-22, on the netlists that Magic extracted with wire resistance (``parasitics = "rc"``), unless a row says otherwise. Mismatch figures come from 30 samples with fixed seeds at tt, so a sigma is known to about 13 %.

Current mirrors
---------------

A current mirror is one row. The reference fingers sit in the centre of the row and the output fingers are split evenly to both sides, so that a gradient across the row moves both devices alike, and the end dummies give the outermost real fingers the same neighbours as the inner ones. Row patterns of the sizes below are ``XOORRRROOX`` (1:1), ``XOOOORROOOOX`` (1:4) and ``XOOOOOOOORROOOOOOOOX`` (1:8), where R is a reference finger, O an output finger and X a dummy.

A poly bar above the row joins every real gate with one contact per gate. The reference drains are tied to it in Metal1, which makes the reference a diode. The source stripes run down to the S bus and the output drains to the OUT bus, both on Metal2 below the row. A closed ring of the kit's ptap1 (NMOS) or ntap1 in NWell (PMOS) surrounds the row, covered by Metal1 and strapped to a Metal2 B pin along its lower side.

.. image:: nmirror_1to4_w2_l1.png
   :alt: nmirror_1to4_w2_l1 rendered by KLayout, with the ptap ring, the gate strap on top and the S and OUT buses below the row

The picture shows nmirror_1to4_w2_l1, rendered by ``make pictures``.

Mirror pins
^^^^^^^^^^^

Every pin is a Metal2 box with a label in the top cell. REF, S and OUT end at the right edge of the ring, and B lies over its lower side.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
     - Description
   * - REF
     - reference drain and every gate
     - reference current input (into the pin for NMOS, out of it for PMOS)
   * - OUT
     - output drains
     - mirrored output current
   * - S
     - sources and dummies
     - VSS for NMOS, VDD for PMOS
   * - B
     - guard ring
     - substrate (NMOS) or n-well (PMOS) tie; connect it to the same rail as S

Mirror sizes
^^^^^^^^^^^^

Sizes are listed in ``cells/sizes.toml``. All have L and finger widths in um, and one dummy finger at each row end. Each size is a cell of ``signoff/primitives.toml`` with an xschem wrapper in ``cells/wrappers`` that places the parametric ``pegab_nmirror`` or ``pegab_pmirror`` symbol and a ptap1 or ntap1 instance of the ring's area and perimeter. The area is signoff's ``CELL.area_um2`` figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Ratio
     - Finger width
     - L
     - Fingers (reference, output)
     - Reference current
     - Ring
     - Area (um2)
   * - nmirror_1to1_w4_l1
     - NMOS
     - 1:1
     - 4
     - 1
     - 4, 4
     - 10 uA
     - ptap, 0.78 um
     - 153.6
   * - nmirror_1to4_w2_l1
     - NMOS
     - 1:4
     - 2
     - 1
     - 2, 8
     - 10 uA
     - ptap, 0.78 um
     - 138.1
   * - nmirror_1to8_w2_l1
     - NMOS
     - 1:8
     - 2
     - 1
     - 2, 16
     - 10 uA
     - ptap, 0.78 um
     - 214.3
   * - nmirror_1to4_w2_l2
     - NMOS
     - 1:4
     - 2
     - 2
     - 2, 8
     - 10 uA
     - ptap, 0.78 um
     - 220.9
   * - pmirror_1to1_w4_l1
     - PMOS
     - 1:1
     - 4
     - 1
     - 4, 4
     - 10 uA
     - ntap, 1.0 um
     - 185.6
   * - pmirror_1to4_w2_l1
     - PMOS
     - 1:4
     - 2
     - 1
     - 2, 8
     - 10 uA
     - ntap, 1.0 um
     - 169.6
   * - pmirror_1to8_w2_l1
     - PMOS
     - 1:8
     - 2
     - 1
     - 2, 16
     - 10 uA
     - ntap, 1.0 um
     - 256.4

Mirror ratio error
^^^^^^^^^^^^^^^^^^

The mirror bench (``benches/mirror.sch``) feeds each size its reference current and reads the output current twice, once with the output drain held at the diode's own voltage and once at VDD/2. The ratio error is the output current over the ratio times the reference current, less one, in percent. The figures below are from ``signoff run signoff/primitives.toml`` on the netlists that Magic extracted with wire resistance (``parasitics = "rc"``), at the three corners of the specification, run on 2026-12-22. The diode voltage is the tt figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - Diode voltage (V)
     - Error at diode voltage, tt / ss_hot / ff_cold (%)
     - Error at VDD/2, tt / ss_hot / ff_cold (%)
   * - nmirror_1to1_w4_l1
     - 0.70
     - 0.046 / 0.038 / 0.053
     - 11.7 / 8.1 / 16.4
   * - nmirror_1to4_w2_l1
     - 0.82
     - 0.035 / 0.028 / 0.041
     - 7.3 / 4.8 / 10.6
   * - nmirror_1to8_w2_l1
     - 0.82
     - 0.037 / 0.030 / 0.044
     - 7.3 / 4.8 / 10.6
   * - nmirror_1to4_w2_l2
     - 0.92
     - 0.029 / 0.024 / 0.034
     - 2.5 / 1.7 / 3.6
   * - pmirror_1to1_w4_l1
     - 0.83
     - 0.033 / 0.028 / 0.038
     - 0.96 / 0.79 / 1.21
   * - pmirror_1to4_w2_l1
     - 1.04
     - 0.023 / 0.019 / 0.026
     - 0.58 / 0.43 / 0.77
   * - pmirror_1to8_w2_l1
     - 1.04
     - 0.025 / 0.021 / 0.029
     - 0.58 / 0.43 / 0.78

The error with the output at the diode's voltage is what the layout adds (source-bus drop and wiring), and it must stay within 1 %, a binding row of the library's own configuration. The error at VDD/2 is the channel-length modulation of a plain mirror, which is a stretch row with a 10 % target. The NMOS mirrors at L = 1 um miss it at ff_cold, so a bias line whose output cannot be held at the diode's voltage should use the L = 2 um size or a cascode. The PMOS mirrors stay near 1 %.

With 30 mismatch samples at tt, the ratio error at the diode's voltage spreads with the sigma below, which the library prints as stretch rows against a 1 % target (same run). Every size misses it, and the PMOS sizes come closest. At a fixed 10 uA, a larger reference runs at a lower current density, where gm/Id is higher, so the spread falls less than the area grows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sigma (%)
     - Worst sample (%)
   * - nmirror_1to1_w4_l1
     - 2.78
     - 6.17
   * - nmirror_1to4_w2_l1
     - 3.16
     - -8.52
   * - nmirror_1to8_w2_l1
     - 3.13
     - 6.80
   * - nmirror_1to4_w2_l2
     - 1.78
     - 3.21
   * - pmirror_1to1_w4_l1
     - 1.46
     - 3.30
   * - pmirror_1to4_w2_l1
     - 1.14
     - -2.83
   * - pmirror_1to8_w2_l1
     - 1.05
     - 3.02

Differential pairs
------------------

A pair of NMOS devices in a ptap ring. Two units a side are one ABBA row. Four or more units a side are two rows, an ABBA.. row over its complement BAAB.., so that each half is split across both rows and both ends (a cross-coupled quad, repeated). An odd count a side cannot be split over the two rows and is refused. The tail (the common source) lies between the halves in every row.

.. image:: diffpair_u4_w2_l1.png
   :alt: diffpair_u4_w2_l1 rendered by KLayout, two rows with the gate buses outside and the shared drain and tail buses between them

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - INP, INN
     - gates of the two halves
   * - DP, DN
     - drains of the INP and INN halves
   * - TAIL
     - common source, and the dummies
   * - B
     - ptap ring

The offset bench (``benches/diffpair.sch``) sinks the tail current from TAIL, holds both drains at 2.0 V, and closes a behavioural loop that moves the differential input until both drain currents are equal. The offset is V(INP) - V(INN) at that point. Without mismatch it measures what the layout adds, which must stay within 0.5 mV at every corner (a binding row).

.. list-table::
   :header-rows: 1

   * - Cell
     - Units a side
     - Fingers a side (W = 2 um, L = 1 um)
     - Tail current
     - Area (um2)
     - Offset, no mismatch, tt / ss_hot / ff_cold (mV)
     - Offset sigma (mV)
     - Worst sample (mV)
   * - diffpair_u2_w2_l1
     - 2
     - 4
     - 20 uA
     - 152.6
     - -0.034 / -0.034 / -0.033
     - 3.45
     - 8.49
   * - diffpair_u4_w2_l1
     - 4
     - 8
     - 40 uA
     - 253.5
     - 0.001 / 0.001 / 0.001
     - 2.55
     - 6.96
   * - diffpair_u8_w2_l1
     - 8
     - 16
     - 80 uA
     - 399.9
     - 0.001 / 0.001 / 0.001
     - 1.76
     - -5.28

The spread falls as one over the square root of the area, as expected. The single ABBA row of diffpair_u2_w2_l1 has the largest offset without mismatch, -0.034 mV, well inside the bound, and its cause was not traced. The sigma and worst-sample targets (2 mV and 6 mV) are stretch rows, met only by the largest pair.

Interdigitated and common-centroid arrays
-----------------------------------------

An array holds K matched devices with their own gates (G1 to GK) and drains (D1 to DK) and a common source S. The interdigitated array is one row in which pairs of fingers are dealt in turn to every device (AABBAABB.. for two devices). The common-centroid array is a grid of units in which every unit and its mirror image through the centre belong to the same device, so that every device's centroid is the array's centre. Its rows are framed by a row of dummies above and below, which with the end dummies of each row makes a full ring of dummies. A grid that cannot give every device an equal, symmetric share (an odd number of units, or a count that the devices do not divide) is refused.

.. image:: ncc_4x4_k4_w2_l1.png
   :alt: ncc_4x4_k4_w2_l1 rendered by KLayout, four rows of four devices between two dummy rows, with the Metal3 joins left of the ring

.. list-table::
   :header-rows: 1

   * - Cell
     - Type
     - Devices
     - Pattern
     - Fingers a device (W = 2 um, L = 1 um)
     - Area (um2)
   * - ninter_k2_w2_l1, pinter_k2_w2_l1
     - NMOS, PMOS
     - 2
     - one row
     - 4
     - 152.6, 182.6
   * - ninter_k3_w2_l1, pinter_k3_w2_l1
     - NMOS, PMOS
     - 3
     - one row
     - 4
     - 233.3, 270.2
   * - ninter_k4_w2_l1, pinter_k4_w2_l1
     - NMOS, PMOS
     - 4
     - one row
     - 8
     - 586.4, 649.3
   * - ncc_2x2_k2_w2_l1, pcc_2x2_k2_w2_l1
     - NMOS, PMOS
     - 2
     - 2 x 2 units (AB over BA)
     - 4
     - 298.5, 343.3
   * - ncc_4x4_k4_w2_l1, pcc_4x4_k4_w2_l1
     - NMOS, PMOS
     - 4
     - 4 x 4 units
     - 8
     - 875.9, 952.8

The array bench (``benches/array.sch``) connects each array as a mirror: device 1 is a diode at 10 uA and every other drain is held at the diode's voltage. It prints the ratio error of each device against device 1. Without mismatch the error is what the layout adds, and it must stay within 1 % at every corner (binding rows). With mismatch, sigma and worst-sample rows are printed against stretch targets of 2 % and 6 %.

The table sets the two patterns against each other at the same device area, giving for each array the device with the largest figure.

.. list-table::
   :header-rows: 1

   * - Device area
     - Cell
     - Error without mismatch, tt (%)
     - Sigma, worst device (%)
     - Cell area (um2)
   * - NMOS, 2 devices of 8 um2
     - ninter_k2_w2_l1
     - 0.012
     - 3.50
     - 152.6
   * -
     - ncc_2x2_k2_w2_l1
     - 0.001
     - 3.89
     - 298.5
   * - NMOS, 4 devices of 16 um2
     - ninter_k4_w2_l1
     - 0.071
     - 3.89
     - 586.4
   * -
     - ncc_4x4_k4_w2_l1
     - -0.029
     - 3.37
     - 875.9
   * - PMOS, 2 devices of 8 um2
     - pinter_k2_w2_l1
     - 0.008
     - 1.82
     - 182.6
   * -
     - pcc_2x2_k2_w2_l1
     - 0.001
     - 1.38
     - 343.3
   * - PMOS, 4 devices of 16 um2
     - pinter_k4_w2_l1
     - 0.050
     - 1.58
     - 649.3
   * -
     - pcc_4x4_k4_w2_l1
     - -0.020
     - 1.62
     - 952.8

The common-centroid arrays add less systematic error, because every device sees the same share of the source-bus drop. Their spread is the same as that of the interdigitated rows within the 13 % that 30 samples allow. This is expected, because the kit's mismatch model is random and carries no gradient across the die, which is what the common-centroid pattern cancels. The dummy rows roughly double the cell area of the small arrays. The NMOS arrays miss the 2 % sigma target and the PMOS arrays meet it.

Guard rings
-----------

The ring cells are a closed ptap (pring) or ntap in NWell (nring) ring around an empty hole, with the B pin on a Metal2 strap over the lower side, for a block that places its own devices inside. The ptap ring is 0.78 um wide (the kit's ptap1 minimum) and the ntap ring 1.0 um (the nBuLay width that ntap1 draws, rule NBL.a).

.. list-table::
   :header-rows: 1

   * - Cell
     - Hole (um)
     - Area (um2)
   * - pring_10x5, nring_10x5
     - 10 x 5
     - 76.9, 93.4
   * - pring_20x10, nring_20x10
     - 20 x 10
     - 251.2, 280.6
   * - pring_40x20, nring_40x20
     - 40 x 20
     - 899.8, 955.0

signoff's LVS treats taps as wires and refuses a schematic with no device, so the ring cells fail its LVS. That item stays open in ``signoff/pending`` with a reason that starts with 'tool:'. The kit's KLayout LVS, which extracts the tap as a device, passes them.

Checks
------

Every size passes the kit's DRC, signoff's LVS (the ring cells aside) and extraction, and the kit's KLayout LVS deck. ``make klvs`` runs the kit's ``run_lvs.py`` on every size and reads the comparison from the LVS database, because the deck's script exits 0 on a mismatch. It fails on any device, net, pin or circuit pair that is not an exact match, on a missing or unreadable database, and on a deck that crashes or times out.

``make rules`` runs the guard-ring rule on every size that holds devices. Because signoff's extraction treats a tap as a wire, a missing ring would still pass LVS and the benches. The rule requires each NMOS to sit inside a closed, contacted ptap ring with Metal1 over its contacts, and each PMOS inside a closed ntap ring that lies in the same NWell by at least the kit's NW.e margin. Devices that share a ring's hole are measured together as one envelope.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - smallest ring width, ptap
     - 0.78 um (the kit's ptap1 minimum)
   * - smallest ring width, ntap
     - 1.0 um (rule NBL.a)
   * - largest contact pitch: every part of the ring within half of this of a contact's centre, along both axes
     - 1.0 um
   * - largest gap from the devices in a hole to the hole's edge, on each side
     - 5.0 um

The ring's contacts must all sit on one piece of Metal1. The rule does not check that an ntap ring carries nBuLay, which is a listed miss in ``signoff/pending``.
