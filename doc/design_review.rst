Design review cases (second review of the plan)
===============================================

Cases found by reading the plan and the specification (nothing simulated by the reviewer). Each entry says, in
the project's own words, what the case is, how the design answers it and which run shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - case
     - what can go wrong
     - how the design answers
     - status
   * - 1
     - Cold start from zero stored energy at ss -40 C: below ~2 V the bias does not run, so a detector or driver
       input left high could pull a PMOS gate low and discharge VOUT into the coil every half cycle.
     - Every gate has a default that needs no bias current: the detector's act is the AND of its comparison and a
       'bias running' sense, with a bias-free pull-down (act <= 11 mV below the rising threshold on a slow ramp at
       tt, ss -40 C and ff 105 C, benches/blocks/detector_ramp.sp); each comparator holds drv low unless en and its
       bias are present, with a pull-down on drv; each driver holds its gate on the well through 200 kohm; each
       well tie's gate defaults low through 200 kohm, so the wells sit on VOUT.
     - open: a whole-chip ramp of bias, detector and core from zero at each corner is not built yet (listed in
       signoff/pending as coldramp).
   * - 2
     - Turn-on lead and turn-off advance overlap: right after turn-on the advance trip is already true, and the
       off-latch released at AC_x = VOUT allows a second turn-on into reverse current.
     - The comparator blocks its turn-off trip for a minimum on-time (~3 ns, a delayed copy of its state) and
       re-arms only when inp < inn - ~0.2 V; one dl pulse a cycle at every code (benches/blocks/comparator.sp at
       tt).
     - fixed in the comparator (one dl pulse a cycle at every code in benches/blocks/comparator.sp at tt); the eff
       bench prints dl_pulses_min/max, but its whole-circuit runs do not complete yet (signoff/pending).
   * - 3
     - The self-driven selector does not conduct while AC_x is within |Vtp| of VOUT, exactly when the driver draws
       its turn-off charge from the well, and an off switch leaks as AC_x rises.
     - The ac_x -> well selector is gated a threshold below VOUT (vsel), a PMOS tie holds the well on the switch's
       source while it conducts, each well has 20 pF of MIM to VOUT, and the driver takes the bulk of its
       turn-off charge from VOUT (a 3 ns pulse) rather than from the well.
     - fixed in part: the dead zone is closed by construction, but the current limit still leaks at light load (in
       the sign-off run the output drifted up at tt, 3.8 V, 14 MHz, 0.5 mA and reached 3.53 V at ff, 5.0 V, 6 MHz,
       0.5 mA); open, under the regulation rows of signoff/pending.
   * - 4
     - The control-current probe on vctl misses the current that enters the comparators through inp and inn and
       from VDDL.
     - analog/maprex.spice puts 0 V probes on both comparators' inp and inn and on the VDDL feed of the comparators
       and the detector; tools/measure.py adds their means to the vctl probe's for regulation.iq_ua, and leaves
       the drivers' feeds (their own probes) out.
     - fixed.
