Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and
the plan. A second reading of the plan added the start-up case (S1). Each row below gives the failing
case that was worked through, how serious it was, what we changed and which bench or run now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow (ss, 1.4 V, 0 C) the untrimmed centre falls to about 2.8 kHz, and even code 15 cannot
       bring it back to 3.76 kHz, because a plain ΔVgs/R bias does not follow the ring.
     - blocking
     - The bias forces a replica of the ring's rail voltage across high-resistance poly, so the ring
       current follows the ring. The rest-frequency spread at code 8 is budgeted at 0.83 to 1.33 of
       tt, and the trim law (20 + code)/28 puts code 8 in the middle of the usable range.
     - ``vco`` bench (ratio to tt at every corner), the crossing runs in the design notes, the code
       picked by ``ringdown``
   * - R2
     - A 250 mV ring-down step drives xB past the end of the code at tt, so the state wraps and no
       ring-down appears.
     - blocking
     - The step is 120 mV. Centre and Q are fitted to pair A's continuous phase difference from edge
       times, and the bench prints the largest states and fails a run that reaches the clamp.
     - ``ringdown`` bench (code extremes, clamp check)
   * - R3
     - The trim restores the centre but not the passband gain, so a full-scale tone reaches 29 to
       34 counts at fast.
     - serious
     - The transconductor's output mirrors carry the same trim segments as the bias, from an
       untrimmed tail, and its degeneration is the bias resistor's poly.
     - transconductor block run over codes 0, 8 and 15 (design notes); model bench not built yet
   * - R4
     - VCO benches without the DACs and the transconductor run the rings at 50 to 70% of their
       channel current.
     - serious
     - The ``vco``, ``vco_gain`` and ``mismatch`` fixtures hold the three DACs at code 0 and the
       transconductor with its inputs at 0.6 V through the source impedance, and measure all four rings.
     - ``vco``, ``vco_gain``, ``mismatch`` benches
   * - R5
     - Trim half-step plus a 3.9% model error lands the fast ring-down at 4.245 kHz.
     - serious
     - The search predicts the centre from block runs, picks a code, simulates again at that code
       and picks once more. The model's ring table must span 0.35 to 2 times I_r.
     - ``ringdown`` bench (prediction error and both codes printed); the model is not built yet
   * - R6
     - Minimum-size ring inverters alone give 0.75 to 2% of rest mismatch a ring.
     - serious
     - Inverters of at least 2 um² gate area and an nfet starving device of about 40 um².
     - ``mismatch`` bench, 30 samples, rail voltage printed beside each frequency
   * - R7
     - A held 1 V input needs xB past +31, so a wrapping code slips forever and fakes energy.
     - serious
     - 8-bit Gray counters, a raw state modulo 256 clamped to −32…31, and a transconductor limited
       to about 2·I_u·24.
     - RTL testbench (clamp at both ends, wrap of the raw difference); transconductor block run at
       ±1 V (design notes); model recovery runs not built yet
   * - R8
     - Whole-channel runs with the readout in the netlist take hours.
     - blocking
     - The ngspice channel holds only the counters, difference and clamp; only the four clocks are
       saved; a timed 20 us run set the long benches' lengths.
     - timed run in the design notes
   * - S1
     - The self-biased reference also rests at zero current. If the start-up device fails, the bias
       sits at leakage, and a settling test that only compares the current with its own end value
       passes it.
     - blocking
     - The ``startup`` deck solves the live operating point first and reports a settling time only
       when the end-of-run current lies within 5% of that live current, at the same corner and code.
       A dead bias reads as never settled.
     - ``startup`` bench at every corner; the planted fault that removes the start-up device is not
       built yet
