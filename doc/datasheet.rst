ENNOR voltage reference
=======================

Description
-----------

ENNOR is a resistorless sub-bandgap voltage reference for the always-on domain of a sensor chip in IHP SG13G2. It gives about 0.56 V from a 1.08 to 1.32 V supply over 0 to 70 C and draws about 56 nA. The output is half the base-emitter voltage of four parallel npn13G2 devices, copied by a follower and halved by two matched diode-connected PMOS devices, plus four subthreshold source-coupled-pair steps that cancel its slope:

    VREF = VBE/2 + sum(k = 1..4) n_k VT ln(D_k)

A deep-triode nanoamp current reference biases every block, and a start-up of its own starts it with or without a supply edge. The circuit contains no resistor and no trim.

The figures of this datasheet were run on the signed-off reference, before the modes, the loop-current detector of the start-up and the trim were added. The figures of the present design are in the README, and the datasheet is run again with the second step of the modes.

Features
--------

- 0.558 V at 1.2 V and 27 C, 0.550 to 0.572 V over the process, supply and temperature corners.
- 55.6 nA supply current at 1.2 V and 27 C.
- 5.3 ppm/C over 0 to 70 C at the typical corner, at most 79 ppm/C at any corner or crossing (box method).
- Start-up within 0.61 ms from a supply ramp or from a held dead state, and restart within 1.56 ms after NG is shorted to VSS for 100 us.
- 0.049 mm2 drawn (341 um by 145 um), with thin-oxide devices, MIM capacitors and npn13G2 only.

Block diagram
-------------

::

   VDD --+-- ennor_bias (I_U, PG PC NG) ---------> every source and sink
         +-- ennor_start (pull-up, detector, injector into PG PC NG)
         +-- ennor_ctat --VBE--> ennor_buffer --TOP--> ennor_divider --MID--+
                                                                            |
         +------------------------------------------------------------------+
         +--> ennor_ptat_p --O1--> ennor_ptat_p --O2--> ennor_ptat_p --O3--> ennor_ptat_n --> VREF

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate and return
   * - VREF
     - analog output
     - reference voltage, for capacitive loads only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Load capacitance on VREF
     -
     -
     - 2
     - pF
   * - DC load current on VREF
     -
     -
     - 0
     - A

Every bench loads VREF with 2 pF and the gate of one 2 um by 1 um NMOS comparator input, whose source, drain and bulk are at VSS, and feeds VDD through 1 kohm. The gate current of the load moves VREF, most at the hot end, so the level and temperature figures hold for this load.

Electrical characteristics
--------------------------

Typical values are at tt, 1.2 V and 27 C. Minimum and maximum values are taken over the sign-off corners (tt; slow: ss, 1.08 V, 0 C, wcs passives; fast: ff, 1.32 V, 70 C, bcs passives) and the crossings of `doc/crossings.rst` (ss with bcs passives and ff with wcs passives at 1.08 and 1.32 V and 0 and 70 C, and sf and fs at two of those points). The source column names the run. "Sign-off" is `signoff run signoff/ennor.toml` at tt, slow and fast, "crossings" the crossing runs of `signoff sim` outside CI, and "datasheet" the runs of `make datasheet`. Extracted means the extracted layout, schematic the hand-written netlists, and model the Python model of `model/`.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 34

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output voltage VREF
     - 0.550
     - 0.558
     - 0.572
     - V
     - power_up, sign-off and crossings, extracted
   * - VREF by the model
     - 0.547
     - 0.557
     - 0.571
     - V
     - model, tt, slow and fast, model
   * - Supply current
     - 52.3
     - 55.6
     - 58.8
     - nA
     - power_up and dead_start, sign-off and crossings, extracted
   * - Temperature coefficient, 0 to 70 C, box method
     -
     - 5.3
     - 78.9
     - ppm/C
     - tempco, sign-off and crossings, extracted
   * - Temperature coefficient by the model
     -
     - 12.1
     - 37.2
     - ppm/C
     - model, tt, slow and fast, model
   * - Model error against VREF, 0 to 70 C
     -
     - 1.38
     -
     - mV
     - model, sign-off, extracted against model
   * - Line regulation, 1.08 to 1.32 V
     -
     - 0.28
     - 0.41
     - %/V
     - line, sign-off and crossings, extracted
   * - Supply rejection at 100 Hz
     - 53.2
     - 59.8
     -
     - dB
     - psrr, crossings, extracted
   * - Supply rejection, least from 1 Hz to 100 kHz (near 4 kHz)
     - 16.2
     -
     -
     - dB
     - psrr, datasheet, tt, slow and fast at 0 and 70 C, extracted
   * - Output noise, 0.1 to 10 Hz, estimated from .noise
     - 73.3
     - 81.3
     - 91.1
     - uVrms
     - noise, sign-off and crossings, extracted
   * - Mismatch sigma of VREF over its mean, 50 samples
     -
     - 0.79
     -
     - %
     - mismatch, sign-off, tt, extracted
   * - Mismatch sigma of VREF over its mean, 300 samples
     -
     - 0.82
     -
     - %
     - mismatch, datasheet, tt, extracted
   * - VREF over 300 mismatch samples
     - 0.544
     - 0.558
     - 0.574
     - V
     - mismatch, datasheet, tt, extracted
   * - Supply current over 300 mismatch samples
     - 42.3
     - 55.6
     - 73.0
     - nA
     - mismatch, datasheet, tt, extracted
   * - Mismatch sigma of VREF over its mean by the model
     - 0.83
     - 0.87
     - 0.97
     - %
     - model, tt, slow and fast, model
   * - Start-up after a 10 us supply ramp, to within 1%
     -
     - 0.46
     - 0.61
     - ms
     - power_up, sign-off and crossings, extracted
   * - Start-up from a held dead state, supply steady
     -
     - 0.46
     - 0.61
     - ms
     - dead_start, sign-off and crossings, extracted
   * - Start-up after a 1 ms supply ramp, from its end
     -
     - 0.16
     - 0.18
     - ms
     - startup_slow_ramp, sign-off and crossings, extracted
   * - Restart after NG is shorted to VSS for 100 us, supply steady
     -
     - 0.58
     - 1.56
     - ms
     - restart, sign-off and crossings, extracted
   * - Restart after a supply dip to 0.5 V for 100 us
     -
     - 0.28
     - 0.39
     - ms
     - brown_out, sign-off and crossings, extracted
   * - Peak of VREF during power-up
     -
     - 0.558
     - 0.578
     - V
     - power_up, sign-off, extracted
   * - Follower phase margin
     - 75.0
     - 76.9
     -
     - deg
     - buffer_loop, sign-off and crossings, schematic
   * - Current reference start-up
     -
     - 0.36
     - 0.49
     - ms
     - bias_start, sign-off and crossings, schematic

After a collapse of the bias with the supply steady, VREF overshoots to 0.76 V at tt and up to the supply at ff, 1.32 V, 0 C before it settles. No row of the specification bounds this peak.

Typical performance curves
--------------------------

Each plot is generated by `doc/plots.py` from the `signoff sim` runs of `make datasheet` and names its run.

.. image:: vref_temperature.png

VREF over temperature at tt, slow and fast, extracted, with the model dashed.

.. image:: vref_supply.png

VREF over supply at tt, slow and fast, extracted.

.. image:: psrr.png

Supply rejection over frequency at tt, slow and fast, each at 0 and 70 C, extracted.

.. image:: noise.png

Output noise density at tt, slow and fast, extracted, from `.noise`.

.. image:: startup.png

Power-up from a 10 us ramp and start-up from a held dead state, extracted.

.. image:: vref_mismatch.png

VREF over 300 mismatch samples at tt, extracted.

Not covered
-----------

The figures are simulations in ngspice 45 with the kit's models, on the schematic and on the capacitance-only extraction of the drawn reference. Nothing here was measured on silicon. Ageing, ESD, latch-up beyond the layout rules, package stress, a trim, a DC load on VREF, fast supply steps inside the range, temperatures outside 0 to 70 C and supplies outside 1.08 to 1.32 V were not run. The noise is an estimate from `.noise`, which does not cover the start-up's switching. The 300-sample mismatch run is at tt alone, and mismatch at the other corners comes from the model only. The extraction carries no resistance and no well junction capacitance of the lower divider half.
