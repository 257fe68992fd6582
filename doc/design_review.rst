Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and recomputed its budgets, and the plan was fixed before the first circuit. A second review of the plan brought one more case, listed as S1. The review of the first cut brought C1 to C4, and the new bias of the corner stage was reviewed once more, by one reviewer given only the specification and the changed plan (R1 to R4). Each row gives the failing case, its severity, the fix, and the test or run of this project that covers it. Rows 1 to 10 and S1 quote the figures of the first cut, from its schematic. The other rows name their run and netlist.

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
     - ``tran`` prints irln_over_irlp and ``balance`` prints dc_irln_over_irlp for each mismatch sample, both from the drops across the equal loads. Closed with C2.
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
     - ``balance`` at every corner with 30 samples: 1.41 deg at worst (slow_hot). CTRIM (now CPHASE) matches the two time constants (design notes).
   * - 9
     - A schematic-only fault leaves an extracted cell unchanged, a 100 um detour on ``outp`` moves the phase too little to be caught, and a fault in the model's code is no circuit fault.
     - The faults check fails.
     - MBLD ratio patched in schematic and layout together, a 1 mm ``outp`` detour, and a bias swap caught by model_gain.
     - The planted faults ``mbld_ratio`` (gain_imbalance) and ``outp_route`` (phase_imbalance) in ``signoff/elbal.toml``, run by ``make test`` on the extracted layout. ``bias_swap`` needs the model and stands in ``signoff/pending``.
   * - 10
     - An AC-coupled loop with a loop gain above 1 latches in about 0.3 ns and then relaxes, and detrending the late window hid it.
     - The stability row cannot fail for this loop's failure.
     - ``stab`` takes the difference of runs with and without the pulse, nothing detrended.
     - Planted cases ``mf_wide`` and ``mf_wide_fed`` in ``signoff/elbal.toml``, in the schematic and the layout together. MF fifteen times wider stays stable (ring_ratio 0.0085 at worst, extracted), so ``mf_wide`` is a listed miss. In the first cut, the sink grown to 9 devices made the loop latch and the row failed, but such a sink does not fit the drawn core, and the case that does fit (1.4 mA in MF) stays stable too (0.026), so ``mf_wide_fed`` is a listed miss as well. ``tests/test_measure_stab.py`` (``test_latch_is_not_detrended``) shows that the measurement fails a latched record.
   * - S1
     - The power-up bench checked only ``in`` and I(RLp), both set by the CG branch. The gate of MCS settles through RCS and CIN, so the CS half can draw the wrong current while the printed power passes.
     - Power row can pass falsely.
     - ``tran`` also requires I(RLn) and I(RBLD) to move less than 1% over the 200 ns before the tone.
     - The case held: at 2 us, tt, I(RLn) still moved 5.8% and ``in`` 3.6 mV. RCS was cut to 5.3 kohm and the tone moved to 3 us (design notes). ``test_unsettled_record_fails`` covers the drifting ``irln``.
   * - C1
     - MCG kept 0.07 V and the sink 0.11 V above Vdsat at the slow corners of the first cut, while MA and MB kept about 0.8 V.
     - A corner or crossing can push MCG into triode, costing gain and balance.
     - MB and MBLD take their gate from the CS replica, so ``x`` sits near 0.85 V and MA's level is free. MA is 0.6 um long, MP4 1 um, RL 450 ohm, the sink 0.45 um long, and ``in`` was raised to 0.87 V (tt).
     - ``dcop`` prints each margin (``make notes`` at the four corners, ``make crossings`` at the eight crossings, schematic). MCG keeps 0.16 V at least (slow_hot), MCS 0.51 V and the sink 0.18 V (design notes).
   * - C2
     - I(RLn)/I(RLp) was 0.95 at slow_hot and 1.03 at fast_cold, because the CS replica's drain sat at its Vgs and its reference came from a PMOS mirror that did not see the sink.
     - Unequal output levels and gains, moved by the resistor corner.
     - The stacked replica MBR over MCSR gives MCS its own gate, drain and bulk voltages. The mirror's reference is a copy of one sink finger over RN1, built from RSINK's units, with its drain held near ``in``.
     - ``dcop`` and ``tran`` print the ratio: 0.991 to 1.009 at the four corners and 0.994 to 1.008 at the crossings (``make notes``, ``make crossings``, schematic). The extracted figures are in ``tran`` of the sign-off run.
   * - C3
     - The first cut's input looked like 2.0 to 2.2 pF from 500 to 860 MHz, so S11 read -8.5 dB at the worst corner, and the noise figure kept 0.6 dB at slow_hot.
     - The extracted layout could miss S11 or the noise figure.
     - MF halved, RL 450 ohm, MCS 8 x 72 um, MA at L = 0.6 um. Three recorded attempts met the margins at the four corners but missed them at three crossings by up to 0.13 dB (design notes). The core was drawn anyway.
     - ``sparam`` and ``noise`` at the corners (sign-off run, extracted: S11 -8.93 dB and NF 4.82 dB at worst) and at the crossings (``make crossings``, schematic).
   * - C4
     - A fixed capacitor was named CTRIM, while the specification allows no trim.
     - Misleads a reader.
     - Renamed CPHASE, after the phase balance of ``dcg``.
     - Reading the netlist.
   * - R1
     - The changed plan gated MN1C from ``vg_cg``, which the mirror itself drives, so the bias had a state with every current at zero. The reviewer's sub-circuit stayed off after a 1 ms ramp at ss, -40 C.
     - The main function at every corner. The plan claimed no self-biased loop.
     - Found in simulation here as well (``tran`` at tt: ``in`` at 0.2 mV after 3 us) before the review reported. MN1C is gated from the ``iref`` pin, which MX lifts, so the bias has no loop left and needs no start-up device.
     - ``tran`` powers up from 0 V at every corner of the sign-off run and at every crossing (``make crossings``).
   * - R2
     - The mismatch of the CS current copy was sigma 3.2% at tt, mostly MCSR (2.5%) and MCS (1.9%). With the changed plan's 0.6 dB of nominal imbalance at slow_hot, a 3-sigma sample could reach 1.1 dB.
     - gain_imbalance.
     - MCSR became four devices, so it takes four mismatch draws, and RL 450 ohm gives MA room at 3.0 V, which took the nominal imbalance at slow_hot from -0.6 to -0.3 dB.
     - ``balance`` with 30 samples at each corner: 0.68 dB at worst on the schematic (``signoff sim signoff/elbal.toml balance --schematic``). The extracted figure is in the sign-off run.
   * - R3
     - The changed plan named no capacitor on ``vb_casn``. Without one, the bias devices' noise at ``outn`` was 45% of the source's at 860 MHz in the reviewer's sub-circuit.
     - The noise figure and gain_imbalance.
     - The schematic has CCASN (30 x 30 um) on ``vb_casn`` and CCS on ``vg_cs``. The plan text left them out.
     - ``noise_devices`` (``make notes``, schematic): the bias network adds 0.004 to F - 1 at 860 MHz and 0.10 at 48 MHz (design notes).
   * - R4
     - MP4 is in its triode region at 3.0 V, so ``vb_cas`` and ``dcg`` follow ``vdd`` rather than the mirror (``dcg`` 1.39, 1.71 and 2.03 V at 3.0, 3.3 and 3.6 V).
     - MCG's headroom at 3.0 V rests on MP4's drop.
     - Kept. A level that follows ``vdd`` keeps MA's Vds steady, and MCG's headroom is shown where it is least.
     - ``dcop`` margins at every corner and crossing (``make notes``, ``make crossings``): MCG keeps 0.16 V at slow_hot and 0.58 and 0.63 V at sf and fs. They are shown without mismatch.
