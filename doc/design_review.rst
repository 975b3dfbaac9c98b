.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=================================
Clock generator design review
=================================

1. Findings on the architecture
===============================

The architecture was reviewed before design work by reading and arithmetic.
Each finding below is a fault shown by a concrete case, with the fix taken into
the plan. The status column says whether the test or run that covers the
finding exists now, or which part will bring it.

.. list-table::
   :header-rows: 1
   :widths: 5 37 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The bottom band misses 2.5 GHz at ff, because two thirds of its load is band capacitance that follows cap_factor 0.8.
     - serious
     - Range at tt 1.5 to 7.5 GHz, corner spread taken from the banded ring itself.
     - band_bottom at ff (tuning bench). Covered now.
   * - R2
     - After the band search at ss, N = 10, a 5.1% residual holds 0.58 of a reference period of phase, so the BBPD reads the wrong sign and drives the code to a rail.
     - serious
     - Counter search of the DAC's upper bits after the band search. fb high for 45 to 55% of the period.
     - fb duty at every N is built into the divider (49.0 to 54.2% in block runs). The model case waits for the model and the logic bench. Pending.
   * - R3
     - A write of N = 11 while locked at N = 10 moves the target beyond the hold range, and loss of lock never restarts the sequencer.
     - serious
     - Restart at the band search after a write of N or icp_base and after loss of lock.
     - Logic bench cases. Pending with the sequencer.
   * - R4
     - A fin-weighted binary DAC is non-monotonic under 10 mV per device: sigma of 30 to 59 LSB at the 511 to 512 step.
     - serious
     - 63 unit cells of 16 LSB under a thermometer code plus binary cells of 1, 2, 4 and 8 LSB.
     - Built so. dac_step_lsb over 20 seeds waits for the blocks bench. Pending (a block run shows 6.3 LSB worst over 20 seeds at 15 to 16).
   * - R5
     - Peaking is about 2 dB at N = 10 with six fraction bits.
     - serious
     - 10 fraction bits, tracking gain 2^-k with k = k_base + round(2 log2(20/N)).
     - The accumulator has 10 fraction bits. closed_loop_peaking waits for the model. Pending.
   * - R6
     - One LSB holds 5.5 ps at N = 20, so a model code off by 5 LSB gives 27 ps and the transistor loop cannot settle at tracking gain.
     - serious
     - The loop bench finds the deck's own code from two open-loop runs at the model code +- 32 LSB.
     - transistor_lock_typical (loop bench), which prints the preset code. Covered now.
   * - R7
     - During acquisition about 28 uA returns through R into vcm, and a divider-fed vcm rises by 0.28 V at ss.
     - serious
     - vcm from a buffer that sources and sinks 80 uA with under 250 Ohm.
     - Built so (5.4 mV shift at ss for +80 uA in a block run). The printed shift waits for the blocks bench. Pending.
   * - R8
     - A drift-tracking band step with no code jump needs more than half a period of phase at N = 10.
     - serious
     - Calibration records the code equivalent of band steps, and band and code move on the same edge.
     - band_step_disturbance and a ramp case in the logic bench. Pending with the band search.
   * - R9
     - The delta-sigma carry wraps the code from 1023 to 0.
     - minor
     - Saturate the sum at 1023.0 before the delta-sigma.
     - Built so. The integral path testbench covers the upper rail. Covered now at block level, logic bench pending.
   * - R10
     - icp_base = 26 at N = 20 wraps icp_code to 1.
     - minor
     - Refuse icp_base above 25 and k_base above 10, clamp icp_code at 31.
     - Logic bench cases. Pending with the register block.
   * - R11
     - bbpd_early changes 50 to 100 ps after the rising reference edge, inside the capture window.
     - minor
     - Retime bbpd_early on the falling edge of ref.
     - Built so and covered by the integral path testbench. Flow slack pending with the flow.
   * - R12
     - The CI estimate left out reruns for the doubled-wire rows and faults.
     - minor
     - Budget 40 to 60 minutes of CI on 8 cores.
     - CI wall time recorded in the README. Covered now.
   * - R13
     - The spur budget of -45 dBc did not follow from 9 ps of equivalent error.
     - minor
     - Budget corrected to -42 dBc.
     - reference_spur (loop bench). Covered now.
