Current mirrors
===============

A Pegab current mirror is one row of sg13_hv fingers drawn as a single nmosHV or pmosHV PCell of the kit. The reference fingers sit in the centre of the row and the output fingers are split evenly to both sides, so that a gradient across the row moves both devices alike. Fingers come in pairs that share a drain stripe, and one dummy finger at each end of the row, with its gate, source and drain on S, gives the outermost real fingers the same neighbours as the inner ones. Row patterns of the sizes below are ``XOORRRROOX`` (1:1), ``XOOOORROOOOX`` (1:4) and ``XOOOOOOOORROOOOOOOOX`` (1:8), where R is a reference finger, O an output finger and X a dummy.

A poly bar above the row joins every real gate with one contact per gate. The reference drains are tied to it in Metal1, which makes the reference a diode. The source stripes run down to the S bus and the output drains to the OUT bus, both on Metal2 below the row. A closed ring of the kit's ptap1 (NMOS) or ntap1 in NWell (PMOS) surrounds the row, covered by Metal1 and strapped to a Metal2 B pin along its lower side.

.. image:: nmirror_1to4_w2_l1.png
   :alt: nmirror_1to4_w2_l1 rendered by KLayout, with the ptap ring, the gate strap on top and the S and OUT buses below the row

The picture shows nmirror_1to4_w2_l1, rendered by ``make pictures``.

Pins
----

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

Sizes
-----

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

Ratio error
-----------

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

These runs carry no mismatch. Mismatch benches with 30 samples are still to be written and are listed in ``signoff/pending``.

Guard-ring rule
---------------

Because signoff's extraction treats a tap as a wire, a missing ring would still pass LVS and the benches. ``make rules`` runs ``pegab.rules`` on every built layout. It requires each NMOS to sit inside a closed, contacted ptap ring with Metal1 over its contacts, and each PMOS inside a closed ntap ring in the same NWell. It also bounds the ring width, the contact pitch and the distance from the device to the ring, with the values below.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - smallest ring width, ptap
     - 0.78 um (the kit's ptap1 minimum)
   * - smallest ring width, ntap
     - 1.0 um (the nBuLay width that ntap1 draws, rule NBL.a)
   * - largest contact pitch along the ring
     - 1.0 um
   * - largest distance from a device's Activ to the ring's inner edge, on each side
     - 5.0 um
