Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation only (R1 to R8). A second reading of the plan added two cases on
the benches (C1, C2), which we checked by simulation. The table gives each
failing case, its severity, the fix and the test or run that covers it. Where
a figure is quoted it comes from the schematic in the sign-off run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The npn13G2 scales its emission coefficient with temperature, so the
       zero-TC base voltage sits near 1.044 V. A divider gain of 1.100
       trimmed to 1.200 V gives about 150 ppm/C.
     - serious
     - Gain from our own VBE table with a PTAT collector current: 1.148,
       built as RA:RB = 6:40 units (1.150).
     - ``make tables``; vref_tc at every corner; vref_tc_mismatch
   * - R2
     - With MP10 near 1 uA, PSRR of 40 dB at 10 kHz and 45 degrees of
       phase margin cannot both hold.
     - serious
     - MP10 at five 1 uA units, Miller cap (0.55 pF) with an 80 kohm nulling
       resistor, bias leg for VBP and VCP, decoupled to VDD. The phase margin
       holds (50.0 degrees at ff_hot), PSRR does not (33.4 dB at ss_cold), and
       indirect compensation is still to be built. Listed as pending.
     - brokaw_stability and psrr at every corner
   * - R3
     - A kick on VBG alone leaves the collector cascodes unbiased at
       ss_cold, so the core never starts.
     - serious
     - The start-up kicks VBG and KICKB and releases both from one sense.
     - startup at every corner, -40 C and 125 C, from ``uic``. The 10 us
       ramp starts the core even with the kick devices removed, so this row
       does not show the kick working; listed as pending.
   * - R4
     - Delta-VBE as VT ln 8 misses the model agreement row by up to 8.5 mV.
     - moderate
     - The model must take the two-current delta-VBE. Not built yet.
     - model_agreement (pending)
   * - R5
     - The Y-side mirror pair has no headroom budget and can leave
       saturation at the temperature ends.
     - moderate
     - Wide-swing cascode bias, MP10 units sized for VSG of at least 0.5 V
       at ff_hot. The offset resistor is rppd, so the LV VSD stays at 0.28
       to 0.31 V at the three corners (rhigh let it fall to 0.17 V at
       ff_hot).
     - function bench margins (printed at typ in the sign-off run, and run
       by hand at ss_cold and ff_hot)
   * - R6
     - A 50 um2 output unit in weak inversion gives about 2.2% ratio sigma.
     - moderate
     - Output units at 6u/10u in strong inversion, with cascodes.
     - iout_ratio, 10 samples at each corner
   * - R7
     - The R2 range covered 3.6 sigma, not 4 sigma plus corners.
     - moderate
     - LSB 7.5 mV, range +120 mV and -113 mV about mid-code at typ.
     - function_corners; vref_spread and the per-sample trim check (C2)
   * - R8
     - The loop benches left out the wire loads between blocks.
     - moderate
     - ``fulcra_core`` carries the blocks and wire loads with both
       loop-break pairs as pins, and the loop benches use it.
     - brokaw_stability and vtoi_stability
   * - C1
     - The start-up run measured settling against its own last value, so a
       core that never started (VREF at 0 V) or latched near VDD read as
       settled in about 10 us.
     - serious
     - Settling is measured against VREF of a second power-up at the same
       corner, in which the bench helps the core start. The run fails if that
       reference is outside 1.1 to 1.3 V, if its kick is not released, or if
       VREF never reaches the band. The trim and TC sweeps also reject any
       sample whose kick is not released.
     - startup at every corner and both temperatures (settle 10.3 to
       10.6 us)
   * - C2
     - No row saw a mismatch sample that the R2 range cannot bring to
       1.200 V. vref_spread measures from the trimmed value, wherever it is.
     - moderate
     - The TC bench trims each sample and fails the run if the trimmed
       27 C VREF is more than 5 mV from 1.200 V. The range check does not
       hold yet. Over 30 samples at typ, untrimmed VREF has a sigma of
       26.6 mV and a mean 8.8 mV above nominal. Four sigma, the mean shift
       and ss_cold (+6.4 mV) need about 121 mV below mid-code, and the range
       gives 113 mV. Listed as pending.
     - tc bench, 30 samples (trim error at most 3.5 mV)
