Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and recomputed its budgets, and the plan was fixed before the first circuit. A second review of the plan brought one more case, listed as S1. Each row below gives the failing case, its severity, the fix, and the test or run of this project that covers it. Figures are from the schematic, in the sign-off run of ``make test`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The main-function transient was measured while the board capacitor was still charging. At 300 ns ``in`` sat near 0.25 V, the CG half carried about 3 mA and the supply power read 27 to 31 mW, while the CS half alone still passed the gain row.
     - Blocks power; the function rows cannot see a dead half.
     - Board capacitor 1 nF, tone after the circuit has settled, no figure unless ``in`` and the load currents have settled, gain from the weaker output doubled.
     - ``tran`` checks the settling itself. ``tests/test_measure_tran.py``: ``test_unsettled_record_fails`` (``in`` moving, ``irln`` drifting) and ``test_dead_output_gives_very_low_gain`` (either output dead).
   * - 2
     - With MBLD drained to ``vdd``, its larger drain voltage gave it 15 to 21% more current per width, so outn was 1.0 to 1.5 dB low.
     - Blocks gain_imbalance.
     - RBLD from ``vdd`` to MBLD's drain, cut from the same rppd as RLp and RLn, with N = 2.
     - ``tran`` prints irln_over_irlp: 0.998 at tt. ``balance`` prints dc_irln_over_irlp for each mismatch sample. At the other corners the ratio is 0.95 to 1.03, outside the plan's 1% budget, while gain_imbalance is met. This is open for the corner stage (design notes).
   * - 3
     - MB's source sees only 1/gm of MBLD, so its output resistance loaded ``outn`` alone, costing 0.75 dB and 2.4 deg at 860 MHz.
     - Eats most of both balance margins.
     - L = 0.8 um on MA, MB and MBLD, and the difference counted in both balance budgets.
     - ``dcop`` at the four corners: MB's output resistance is 22 to 48 times RLe (design notes). ``balance`` at every corner with 30 samples.
   * - 4
     - MCS at gm/Id 8 or below cannot hold with N times the CG current and N times its transconductance.
     - Blocks power or balance.
     - The rule was dropped. P1dB is taken from a transient.
     - ``p1db`` at every corner: -6.0 dBm at worst (slow_cold).
   * - 5
     - The noise of MB and MBLD was 0.45 to 0.6 of F - 1, and shrinking it broke S11.
     - Blocks S11 or eats the NF margin.
     - Noise budget rebuilt around N = 2 and gcg of 18 mS.
     - ``noise`` at every corner. ``noise_devices`` at tt and slow_hot: MB and MBLD together 0.21 at 454 MHz, tt (design notes).
   * - 6
     - A sink with a noise term of 0.15 needs more drop than ``in`` can give at slow_cold.
     - Eats the stretch NF margin.
     - Sink term 0.3 in the budget, ``in`` held near 0.75 V.
     - ``noise_devices``: RSINK and MSINK together 0.28 at tt. ``dcop``: ``in`` at 0.72 to 0.84 V over the corners (design notes).
   * - 7
     - The 1.2 pF input capacitance budget left out the Miller term of MCS.
     - Eats the S11 margin; the stretch row fails.
     - 1.5 pF budget with Gin within 12 to 16 mS over corners.
     - ``sparam`` at every corner: S11 at worst -8.53 dB (fast_cold). The stretch row is missed and listed.
   * - 8
     - The right-half-plane zero of the MCS gate-drain capacitance adds 1.6 to 1.9 deg of lag on ``outn`` at 860 MHz.
     - Eats most of the phase margin.
     - Counted in the budget, MF's gate load copied onto ``outn``.
     - ``balance`` at every corner with 30 samples: 1.41 deg at worst (slow_hot). CTRIM matches the two time constants (design notes).
   * - 9
     - A schematic-only fault leaves an extracted cell unchanged, a 100 um detour on ``outp`` moves the phase too little to be caught, and a fault in the model's code is no circuit fault.
     - The faults check fails.
     - MBLD ratio patched in schematic and layout together, a 1 mm ``outp`` detour, and a bias swap caught by model_gain.
     - Later stages: the three planted faults need the layout and the model, and stand in ``signoff/pending``.
   * - 10
     - An AC-coupled loop with a loop gain above 1 latches in about 0.3 ns and then relaxes, and detrending the late window hid it.
     - The stability row cannot fail for this loop's failure.
     - ``stab`` takes the difference of runs with and without the pulse, nothing detrended.
     - Planted cases ``mf_wide`` and ``mf_wide_fed`` in ``signoff/elbal.toml``. MF fifteen times wider alone stays stable here (ring_ratio 0.019 at worst), so ``mf_wide`` is a listed miss. With the sink grown to carry MF's current the loop latches (ring_ratio 5.0 at 75 ohm, tt) and the row fails.
   * - S1
     - The power-up bench checked only ``in`` and I(RLp), both set by the CG branch. The gate of MCS settles through RCS and CIN, so the CS half can draw the wrong current while the printed power passes.
     - Power row can pass falsely.
     - ``tran`` also requires I(RLn) and I(RBLD) to move less than 1% over the 200 ns before the tone.
     - The case held: at 2 us, tt, I(RLn) still moved 5.8% and ``in`` 3.6 mV. RCS was cut to 5.3 kohm and the tone moved to 3 us (design notes). ``test_unsettled_record_fails`` covers the drifting ``irln``.
