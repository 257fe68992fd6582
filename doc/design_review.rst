Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it by hand and recomputed its budgets, and the plan was fixed before the first circuit. A second review of the plan brought one more case, listed as S1. The review of the first cut brought C1 to C4, and the new bias of the corner stage was reviewed once more, by one reviewer given only the specification and the changed plan (R1 to R4). The model's revised plan, with its gate-bounce nodes and the wiring read from the extraction, had the same review (M1 to M9). Each row gives the failing case, its severity, the fix, and the test or run of this project that covers it. Rows 1 to 10 and S1 quote the figures of the first cut, from its schematic. The other rows name their run and netlist. The drawn core had a review of its own (D1 to D9), whose rows below say what this stage did about each. The changed input node (CN2, the resized devices and the planted fault ``cn_x``) was read by one more reviewer who had no part in it and got only the specification and the changed plan (N1 to N6). The review of the input node and the pad brought I1 to I8, and the review of the work order for the bypass B1 to B5, both recorded here with what this project did about them. The plan of the gain-step bypass was read by one more reviewer who had no part in it and got only the specification and that plan (G1 to G7).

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
     - The planted faults ``mbld_ratio`` (gain_imbalance), ``outp_route`` (phase_imbalance) and ``bias_swap`` (model_gain) in ``signoff/elbal.toml``, each a patch of the schematic and the layout script together, run by ``make test`` on the extracted layout. ``bias_swap`` takes the transistors' gain at 500 MHz to 0.80 dB at tt while the model keeps 18.69 dB (the fault's run in the sign-off, extracted).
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
   * - M1
     - The model row compares only the sum of the two paths' gains from each circuit's own ``v(in)``. A model with MF's transconductance doubled, or with the CG path 10% high and the CS path 10% low, keeps gain_err_db near 0 while its S11 or its imbalance (1.7 dB) is wrong.
     - Misleads a user of the model.
     - The row is kept as defined. The ``model`` bench also prints, for the model and the transistors, the gain at 48 and 860 MHz, S11 at 48 and 860 MHz, and the gain and phase balance at 860 MHz.
     - The ``model`` bench at every corner of the sign-off run. At tt (extracted) the model gives S11 -9.91 dB against -9.20 dB at 860 MHz, imbalance 0.43 against 0.38 dB and phase error 2.24 against 1.76 deg (design notes). ``tests/test_model_fit.py`` (``test_synthetic_leaves``) checks every one of these figures on synthetic leaves.
   * - M2
     - The noise list had no RCS or RF, and RCS's noise reaches the MCS gate through 225 ohm at 48 MHz, about 0.15 of F. The model read 0.21 dB above the transistors at 500 MHz with no reason given.
     - Misleads a user of the model.
     - RCS and RF make their own thermal noise in the model, and their share at 500 MHz is taken out of the noise that the leaf benches give for MCS and MF. Every device's noise sits between its own drain and source. The remaining 0.24 dB at tt was not separated and is stated in the datasheet.
     - ``test_synthetic_leaves``: the model's noise figure matches the synthetic top level within 0.005 dB. The ``model`` bench prints both noise figures at 500 MHz (sign-off run).
   * - M3
     - With tones 1 MHz apart, the second-order products fall at 1 MHz and at twice the tone frequency, outside the band and outside the frequencies where the model was fitted.
     - Misleads a user of the records.
     - The records add tones at 300 and 500 MHz, whose second-order products fall at 200 and 800 MHz, at every corner on the model and at tt on the extracted core. The header of ``doc/records.csv`` says where each product falls.
     - ``make records``: with the tones at 300 and 500 MHz at tt, the model gives IIP2 8.44 dBm (800 MHz) and 6.94 dBm (200 MHz) against 9.25 and 7.79 dBm on the extracted core.
   * - M4
     - IIP3 is checked against the transistors only at 500 MHz tt, and MF was linear in the model although its distortion reaches ``in`` uncancelled.
     - Misleads a user of the records.
     - MF has second- and third-order terms from a sweep of its leaf. ``make records`` runs the extracted core at 500 MHz at tt, at 860 MHz at fast_cold and with the tones at 300 and 500 MHz at tt, and prints each figure against the model's with a bound of 3 dB.
     - ``make records``: the model's IIP3 is 1.20 dB low at 500 MHz (tt), 1.71 dB low at 860 MHz (fast_cold) and 2.89 dB low with the wide tones (tt), and its IIP2 0.75 to 0.90 dB low. The model errs on the safe side at every check. The cause of the IIP3 gap was not separated (design notes).
   * - M5
     - The model's ``vdd`` and ``iref`` pins do not move its bias. A 10% change of the reference current moves the gain by about 0.4 dB in the transistors and not at all in the model.
     - Misleads a user of the model.
     - No change to the model. The datasheet says that a card holds the bias of its corner at 100 uA, and that a card is fitted for each corner.
     - Reading the datasheet.
   * - M6
     - The cubic terms are fitted over +-50 mV at ``in``. Beyond about 200 mV a cubic turns back where the device cuts off.
     - Misleads a user of the model.
     - The datasheet gives the fitted range (about -18 dBm available) and sends compression and blocking to the transistors.
     - Reading the datasheet. ``p1db`` gives the transistors' compression at every corner (sign-off run).
   * - M7
     - The bias nets are fitted as a conductance and a capacitance at 500 MHz, with no terms between them, so the model can be wrong at 48 MHz if the decoupling is lossy.
     - Minor unless the decoupling is lossy.
     - No change. The decoupling is MIM capacitors, and the bench prints the gain error at the band edges.
     - The ``model`` bench: the gain at 48 and 860 MHz agrees within 0.07 and 0.16 dB at tt (extracted, design notes).
   * - M8
     - The model takes the extraction's wiring on top of the junction areas of the schematic leaves, so part of the layout's capacitance is counted twice.
     - Minor (about 0.1 dB at 500 MHz).
     - No change. Recorded in the design notes.
     - The ``model`` bench against the schematic (0.02 dB at tt) and the extracted core (0.10 to 0.13 dB).
   * - M9
     - If MF's leaf solved the level of ``in``, the passes between leaves would diverge with a loop gain of about -2.
     - The model bench could stop at a corner.
     - The CG leaf solves ``in`` with MF's current injected, which converges, and ``x`` is a crossing of two swept currents. The fit fails, and says so, if the passes do not settle within 0.5 mV in 12.
     - The ``model`` bench at every corner of the sign-off run.
   * - D1
     - At ff, 3.0 V, 85 C with bcs passives the extracted core's nominal gain imbalance was 0.72 dB, and one of 30 mismatch samples reached 0.95 dB.
     - A larger draw fails gain_imbalance at that crossing.
     - Not fixed. The nominal imbalance spreads over about 1 dB between slow_hot (``outn`` stronger) and the hot crossings with bcs passives (``outp`` stronger), driven by the resistor corner, temperature and the headroom of MCG and MA at 3.0 V. Four trims only moved the spread (design notes, gain balance at the crossings). The 0.4 dB target stays in ``signoff/pending``.
     - ``balance`` with 30 samples at every crossing on the extracted core (``signoff sim signoff/crossings/elbal_crossings.toml balance``): worst sample 0.91 dB at ff, 3.0 V, 85 C, bcs. The gain_imbalance row holds with 0.72 dB at worst.
   * - D2
     - The input capacitance, 1.9 to 2.0 pF at 860 MHz on the extracted core, held S11 at -8.93 dB and every goal beyond the specification.
     - The S11 stretch row, the pad and any bypass switch.
     - CN2 from ``dcg`` to ``in`` with a smaller CPHASE, MCS and MCG fingers at 8.5 um, MA at 16 um, longer loads (design notes, input node). The extracted capacitance at 860 MHz fell to 1.82 pF at fast_cold and S11 to -9.63 dB; three other attempts are recorded. The S11 stretch row stays missed.
     - ``sparam`` at every corner (prints the input conductance and capacitance at 860 MHz) and the ``pad`` bench, sign-off run.
   * - D3
     - MFd, one 2.5 um finger, carries a source of 73.8 um2 and 517 um on ``in`` in the extracted netlist.
     - About 0.05 pF at ``in``.
     - None in the layout. The diffusion is drawn once: Magic's netlist writer puts the whole diffusion of ``in`` on MFd's merged drain and source terminal, while every other device keeps its own area, so the extraction counts it twice. The extracted S11 and capacitance at ``in`` are pessimistic by about 45 fF.
     - A KLayout count of the diffusion on ``in`` against the extracted areas, and ``sparam`` at fast_cold on a copy of the extracted netlist with MFd's own strip (-9.80 against -9.63 dB).
   * - D4
     - The extracted noise figure reads 0.11 to 0.22 dB below the schematic's.
     - A figure that moves the wrong way.
     - None. The extracted netlist holds each finger as its own instance, and the kit's hv model gives each instance its own gate resistance and substrate network, so these resistances stand eight times more in parallel than in the schematic. The extracted noise figure is optimistic by that much.
     - ``noise_devices`` on both netlists at tt and slow_hot, with the extracted devices grouped by their nets: MCS accounts for 0.09 of the 0.09 to 0.14 difference in F - 1, MB and MBLD for 0.03.
   * - D5
     - The CS leaf's bench held ``x``, so MCS's gate-drain capacitance entered the model as two grounded capacitances and its Miller term was lost.
     - Misleads a user of the model.
     - Partly fixed. The fit now keeps the charge between MCS's gate and drain each way, and between ``in`` and ``dcg`` and the source and drain of MA, MB and MBLD. It still takes them with ``x`` held, and the bench prints S11 at 48 and 860 MHz only.
     - The ``model`` bench at every corner of the sign-off run: S11 at 860 MHz within 0.44 dB and at 48 MHz within 1.2 dB of the extracted transistors. S11 at 200 and 500 MHz is not printed yet.
   * - D6
     - The transistors' IM3 sidebands are far apart and the model's IIP3 reads low.
     - The records understate linearity.
     - Not addressed in this stage. After the input node changed, one or both IM3 sidebands of the 1 MHz pairs fall below the records' floor at 19 of 35 points, and the records list them as failed.
     - ``make records``: the model's IIP3 reads 0.8 and 2.4 dB low at the two checks where both figures could be taken.
   * - D7
     - ``make`` and ``.ci/run`` failed where ``python3`` is the distribution's own, which refuses pip.
     - The set-up fails on a fresh machine.
     - The pinned packages go into a virtual environment under ``build/venv``, every post script and the tests run with it, and ``.ci/run`` installs ``python3-venv`` where venv or ensurepip is missing.
     - ``.ci/run`` on a clean clone with an empty HOME, CI set and a PATH that finds only the distribution's Python (3.13): the virtual environment was made, 277 tests passed, elbal ended in SIGNOFF OPEN with only listed items, and elbal_layout and elbal_pad in SIGNOFF PASS, in 22 min 23 s. After the last clean-up it passed again with that PATH and with the machine's default one, with identical values.
   * - D8
     - r3_cmc "greater than vmax" warnings on RSINK and RSF in the extracted runs only.
     - Unknown until read.
     - None needed. They come from ngspice's first direct Newton attempt at the operating point, before gmin stepping, and the kit's rppd card sets no vmax. The converged voltages are normal, the instances agree with the schematic's, and the schematic runs print them too at slow_hot.
     - A copy of the tt ``sparam`` deck with ``noopiter``: no warning and the same data within 5e-9.
   * - D9
     - The in-band IIP2 is set by MCS's second-order current, which the cancelling does not remove, and the datasheet gave another cause.
     - A wrong statement to the user.
     - The datasheet states the cause. IIP2 is recorded for every attempt that changed MCS (design notes, input node).
     - ``twotone`` with tones at 300 and 500 MHz at tt: +7.65 to +8.31 dBm over the attempts on the schematic, +7.97 dBm on the built core, extracted.
   * - N1
     - With the larger RCS (tau about 290 ns at wcs passives) the CS branch settles last after power-up. A settling check on ``in`` and I(RLp) alone, with the tone at 2 us, would pass a drifting I(RLn).
     - Would blind the function and power rows.
     - None needed in the benches. ``tran`` starts its tone at 3 us and prints no figure unless ``in`` and the drops across all three loads have settled.
     - ``tran`` at every corner of the sign-off run (irln_over_irlp and irbld_over_irlp printed). ``tests/test_measure_tran.py`` refuses a drifting I(RLn).
   * - N2
     - The changed plan's Gin of 13.1 to 17.3 mS misses its own 13.3 to 17.5 mS budget, and CN2's lag takes about 0.9 mS more at 860 MHz than the plan said.
     - Moves the pin's capacitance limit from 1.65 to 1.63 pF.
     - ``sparam`` prints Gin and C at 860 MHz, and the design notes give the extracted range.
     - ``sparam`` at every corner of the sign-off run: Gin 13.1 mS (slow_hot) to 17.3 mS (fast_cold) and C 1.71 to 1.82 pF at 860 MHz. The low end misses the plan's 13.3 mS by 0.2 mS.
   * - N3
     - The section's targets (1.3 pF for the core, NF 4.0 dB at tt) are missed by its own projections, and a 0.3 pF pad would leave the pad row at -8.1 dB.
     - Stretch rows, and the pad row's margin.
     - The stretch rows are recorded as missed with three attempts and their best figures (design notes, input node). The drawn pad with its diodes is 0.13 pF.
     - ``signoff run signoff/elbal_pad.toml`` (pad_cap) and the ``pad`` bench.
   * - N4
     - The loop budget of MF and any neutralization together had no bench, since the ``loop`` bench opened only MF's loop, and the ring ratio was run with 1 nH only.
     - The budget is unverified.
     - The ``loop`` bench removes CF and CN2 together for its open case and also prints MF's loop alone. The pad bench's ring ratio runs with 1 and 3 nH at 50, 75 and 100 ohm.
     - ``loop`` at every corner and source (mf_loop_gain row) and ``pad`` (pad_ring and pad_re_yin rows), sign-off run.
   * - N5
     - A planted fault that moves CN2 onto ``x`` in the schematic only would leave the extraction unchanged, and no leaf holds both ``dcg`` and ``x``.
     - The fault could not be caught, or LVS would fail.
     - CN2 is in the CG leaf and its block's layout file. The fault ``cn_x`` moves CN2 to the top level between ``in`` and ``x`` and draws it on the CS side on the x strap of MCS, so LVS still matches.
     - The planted fault ``cn_x`` (fails spec:s11): S11 -7.05 dB at tt on the patched extracted core (``signoff sim`` of ``sparam``).
   * - N6
     - MA keeps 0.18 V above Vdsat at slow_hot, while ``dcg`` swings with ``outp`` and eats into it at large signals.
     - Could cut the input compression point.
     - None. The transient compression runs at every corner find no such limit.
     - ``p1db`` at every corner of the sign-off run. It now prints MA's least Vds - Vdsat at the settled level nearest the compression point when it runs on the schematic (I7 below).
   * - I3
     - At ff, 3.0 V, 85 C with bcs passives, the gain imbalance of 30 extracted samples has a mean of 0.63 dB and a sigma of 0.12 dB, so about one part in a thousand would exceed 1 dB.
     - gain_imbalance at a legal operating point.
     - Not centred on purpose in this stage. The rework of MCS and MCG takes it, over every corner and crossing. The figures before and after the bypass are recorded.
     - ``balance`` with 30 samples at that crossing on the extracted core (``signoff sim signoff/crossings/elbal_crossings.toml balance --corner ff_hot_lo``), before and after the bypass: mean 0.636 and 0.574 dB, sigma 0.131 and 0.130 dB, worst 0.912 and 0.841 dB.
   * - I4
     - The pin's 1.65 pF budget was spent before the bypass, so no bypass device could fit it.
     - A budget row that could not be met.
     - The bypass may add at most 0.1 pF at ``in`` at 860 MHz in the normal mode, printed before and after. The steering devices sit at ``dcg`` and ``x``, so ``in`` sees only MCS's gate-drain coupling to ``x`` and the longer leads.
     - ``sparam`` at tt and fast_cold on the extracted core before and after the bypass: 1.732 to 1.806 pF and 1.82 to 1.90 pF (design notes, gain-step bypass).
   * - I7
     - MA's headroom during compression was not printed, while ``dcg`` swings with the signal.
     - A large-signal limit may hide behind the compression figure.
     - ``p1db`` prints the least Vds - Vdsat of MA, the sink and MCG over the settled level nearest the compression point, in both modes. The devices' operating point can be read on the schematic only, and the bench says so on the extracted core.
     - ``signoff sim signoff/elbal.toml p1db --schematic`` and the same in ``signoff/elbal_bypass.toml``: at tt MA falls 0.33 V below Vdsat near compression in the normal mode, and MCG 0.11 V below it in the bypass (design notes).
   * - I8
     - The datasheet said that a wider MCS at a lower overdrive would raise IIP2, while the attempts showed IIP2 rising as MCS narrows.
     - A wrong statement to the user.
     - The datasheet now states the direction that the attempts show, with their figures.
     - Reading the datasheet (linearity) against the design notes (input node, attempts).
   * - B1
     - MCS cannot be switched off or divided at its gate, because CIN would then load the pin.
     - Bypass S11, flatness and phase.
     - MCS stays whole. The step acts at the cascode sources.
     - ``step`` and ``balance`` in the bypass at every corner of the sign-off run of ``signoff/elbal_bypass.toml``.
   * - B2
     - The pin carries the same swing in both modes, so the device that limits compression and IIP3 must be found before the structure is chosen.
     - P1dB and IIP3 in the bypass.
     - The limits were taken apart first (design notes, what limits the linearity). The cascode stage sets IIP3 in both modes, and MCG's cut-off sets the CG half's compression. ``p1db`` prints the margins of MA, the sink and MCG.
     - ``p1db`` in both configurations. The ablation runs are recorded in the design notes.
   * - B3
     - A bypass configuration that included the locked limits or ``signoff/elbal.toml`` would inherit rows that cannot hold in the bypass.
     - The configuration could only fail, and CI would near 40 minutes.
     - ``signoff/elbal_bypass.toml`` writes out the four corners of the locked limits and includes neither file.
     - ``signoff run signoff/elbal_bypass.toml`` in ``make test``.
   * - B4
     - The CI budget was nearly spent before the bypass.
     - CI over 30 minutes.
     - ``modeswitch`` starts from the operating point and takes both edges in one run, ``p1db`` settles only two or three levels near the compression point, and both run on a netlist whose parallel MOS fingers are merged (exact for the kit's subcircuit, about five times faster). The bypass configuration was timed alone.
     - The bypass configuration alone, and ``.ci/run`` on a clean clone (design review D7 and the design notes give the times).
   * - B5
     - Each ``p1db`` level ran 60 ns from the small-signal operating point, while the board capacitor settles with 0.14 to 0.33 us.
     - The compression figure can rest on a bias the chip does not hold.
     - Each level used for the figure is held for five times 0.33 us, the mean of ``in`` is printed at each level, and the bench gives no figure unless the mean of ``in`` and the gain in its last two windows agree within 1 mV and 0.01 dB.
     - ``p1db`` in both configurations. ``tests/test_measure_p1db.py`` refuses a drifting mean of ``in`` or gain.
   * - G1
     - The planned gates of the steering devices reached ``vb_cas`` and ``vb_casn`` through small transmission gates. Across that resistance the gates follow their sources, and the step fell to 12.9, 11.6 and 10.4 dB at 48, 500 and 860 MHz with 8.9 deg of phase error (schematic, tt).
     - Blocks the step, its flatness and the bypass phase row.
     - The gates are driven through PMOS passes of 400 and 1000 um (about 10 ohm), the NMOS halves were dropped, and the pull-downs are 4 um. Steering then left ``outp`` 9 deg ahead, because it lowers the impedance of ``dcg`` more than that of ``x``, so CD (0.45 pF) is switched onto ``dcg`` in the bypass. MCG's fingers grew from 8.5 to 9.2 um to centre the normal mode's gain balance with the off steering devices drawn.
     - ``step`` and ``balance`` with 30 samples in the bypass at every corner of the sign-off run of ``signoff/elbal_bypass.toml``.
   * - G2
     - The input-referred linearity does not rise with the step, because MCG and MCS see the pin in both modes. The reviewer's reduced core gave IIP3 +7.2 dBm normal and +6.4 dBm bypass.
     - The bypass does not protect the input devices of a strong channel.
     - No fix within the structure. The IIP3 goal of +15 dBm stays in ``signoff/pending`` with three recorded attempts, and the datasheet says that the bypass protects the outputs and the mixer, not the input devices.
     - ``twotone`` in the bypass at tt on the extracted core (``signoff sim signoff/elbal_bypass.toml twotone --corner tt --at amp=0.2449``): IIP3 +3.9 dBm against +15 dBm. The attempts on the schematic are in the design notes.
   * - G3
     - The P1dB row of the bypass passes only because the halves compress and expand in opposite directions. At +5 dBm the CG output is about 13 dB down and the CS output about 5 dB up, so the outputs are far from balanced.
     - The passing figure does not describe a working balun at that level.
     - The row keeps the specification's definition (the differential fundamental). ``p1db`` prints each output's own compression beside it, and the datasheet gives both and names the level where the weaker output is 1 dB down.
     - ``p1db`` in the bypass at every corner of the sign-off run (outp_compression_db, outn_compression_db).
   * - G4
     - One 64 um copy of MA as the unit of MAS moves the bypass imbalance by about 1.1 dB.
     - Bypass imbalance and step rows.
     - MAS is 14 units of 32 um, half an MA device with the same fingers, so one unit moves the CG share by about 0.5 dB.
     - ``balance`` with 30 samples in the bypass at every corner of the sign-off run.
   * - G5
     - The steering devices' junctions on ``dcg`` and ``x`` raise the normal-mode noise figure at 860 MHz (0.14 dB in the reviewer's core) and cost gain.
     - The 0.1 dB budget of the normal mode.
     - Not met. The built bypass adds 0.28 dB at tt on the extracted core. Three structures were tried (design notes, attempts): steering through series switches at the steering sources (+0.21 dB, schematic), a switched shunt at the outputs (+0.02 dB, but its step follows the output pole and its compression point falls to -1 dBm) and the built one (+0.25 dB, schematic). The miss stays in ``signoff/pending``.
     - ``noise`` at tt on the extracted core before and after the bypass (4.09 dB, and 4.37 dB in the sign-off run of ``.ci/run``).
   * - G6
     - The outputs' DC level rises by 0.6 to 0.7 V in the bypass, to about 0.2 V under ``vdd``.
     - A DC-coupled mixer would see its switches' drive change with the mode.
     - The datasheet gives the output DC levels in both modes and asks for a mixer that tolerates them or is AC-coupled.
     - ``dcop`` in both configurations (``signoff sim ... dcop --schematic``), recorded in the design notes.
   * - G7
     - Entering the bypass shares the charge of the steering gates with ``vb_cas`` and ``vb_casn`` (3.14 to 1.94 V and 2.19 to 1.39 V in the reviewer's core), so ``dcg``, ``x`` and ``in`` dip for about 200 ns, more than the plan said.
     - The plan's text. The 1 us row still held in the reviewer's runs.
     - The plan's description was corrected. ``modeswitch`` takes both edges at every corner.
     - ``modeswitch`` at every corner of the sign-off run of ``signoff/elbal_bypass.toml``: each output within 0.17 dB of its new amplitude 1 us after each edge at slow_hot.
