Reference sizing
================

The Group 1 write-up (SkyWater 130nm Temperature Sensor, section How, Bandgap module, and
the table of the TB_NCM testbench) gives a plain PTAT core with R1 = 12 units of 7.535 kOhm
(90.42 kOhm) and a reference resistor of 70.667 units (532.5 kOhm), and publishes a PTAT
mirror current of 1.10 uA and a VREF of 1.227 V at the typical corner. ``thrsize size
-reference`` runs these values through our own equations and prints the result beside the
published figures. It is a comparison only and gates nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Our equations
     - Published
   * - I = dVBE / R1 at 27 C
     - 0.602 uA
     - 1.10 uA
   * - VREF = I R_ref + VBE3
     - 0.987 V
     - 1.227 V
   * - VREF with the published 1.10 uA
     - 1.268 V
     - 1.227 V

Where they differ
-----------------

The write-up states neither the emitter ratio of its PNP pair nor the device it used, so we
put in our own pair (1:8, pnp_05v5_W3p40L3p40) and unit mirrors. With that, dVBE is
54.40 mV (the card's, 0.6 mV above (kT/q) ln 8 at this current) and the current across
90.42 kOhm is 0.602 uA, 45 % below the published figure. To carry 1.10 uA, R1 would need
99.5 mV across it, an emitter ratio of about 47 at unit mirror gain, or a mirror gain of
about 1.83 at a ratio of 8. The write-up calls its figure the
"PTAT mirror current", so a scaled copy is the more likely reading, but the text does not
settle it.

VREF follows the current. With our 0.602 uA it comes out at 0.987 V, 20 % low. Fed the
published 1.10 uA, the same equation gives 1.268 V, 3.3 % above the TB_NCM figure and close
to the 1.27 V that the write-up's signal table gives for VREF. The remaining difference is
of the size that a different PNP or emitter current density would explain, because VBE3
moves by about 60 mV per decade of current density.

The Group 1 design ran from 1.8 V, so none of its sizes carry over to wake33 directly. The
figures above come from ``thrsize size -reference`` at commit c25fcc6.
