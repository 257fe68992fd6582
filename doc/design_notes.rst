Design notes
============

The first cut runs 1.8 mA in each output branch: MCG and the sink on the CG side, MCS with 3.6 mA split between MB and MBLD on the CS side. Every figure in these notes is from the schematic. The run that made it is named beside it: ``make notes`` runs ``dcop`` and ``noise_devices``, ``make test`` the sign-off.

Operating point
---------------

``make notes`` (bench ``dcop``) gives these levels. The output resistance of each cascode is computed from the small-signal parameters at the operating point, with the 75 ohm source at ``in`` for MA and MCS with the source of MBLD at ``x`` for MB.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``in`` (V)
     - ``dcg`` (V)
     - ``x`` (V)
     - MA rout (kohm)
     - MB rout (kohm)
     - MB rout / RLe
     - Sink Vds - Vdsat (V)
   * - tt
     - 0.783
     - 1.345
     - 1.346
     - 238
     - 12.4
     - 35
     - 0.14
   * - slow_hot
     - 0.835
     - 1.182
     - 1.205
     - 53
     - 8.4
     - 22
     - 0.11
   * - slow_cold
     - 0.831
     - 1.239
     - 1.247
     - 135
     - 9.0
     - 24
     - 0.17
   * - fast_cold
     - 0.721
     - 1.253
     - 1.244
     - 367
     - 15.8
     - 48
     - 0.15

Both cascodes stay above 20 RLe at every corner. The DC level of ``in`` is 35 mV above the plan's 0.7 to 0.8 V window at the slow corners. The sink still keeps 0.11 V above its saturation voltage there, and MCG 0.07 V, so the window was not tightened in the first cut.

Noise by device
---------------

``make notes`` (bench ``noise_devices``) gives each group's share of F - 1, as the square of its output noise over that of the source.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, 454 MHz
     - tt, 860 MHz
     - slow_hot, 860 MHz
   * - MCS
     - 0.44
     - 0.54
     - 0.70
   * - RSINK and MSINK
     - 0.28
     - 0.29
     - 0.32
   * - RLp and RLn
     - 0.30
     - 0.33
     - 0.44
   * - MB and MBLD
     - 0.21
     - 0.30
     - 0.40
   * - MF
     - 0.05
     - 0.05
     - 0.05
   * - F - 1, all devices
     - 1.34
     - 1.62
     - 2.10

The noise figure at tt is 4.19 dB at 860 MHz against the plan's 3.6 dB, and at slow_hot 4.92 dB against its 4.6 dB. The difference is the CS device: its share is 0.44 to 0.54 against the budget's 0.37, because the hv devices reach only gm/Id 9 at this width and the kit's model adds gate and substrate resistance noise. The loads are 0.30 against 0.15 for the same reason, since gcg is 15.5 mS rather than 18 mS. RCS adds 0.10 at 48 MHz, where CIN no longer shorts it to ``in``. The binding row (5.5 dB) holds at every corner. The stretch row (4 dB at tt) is missed and listed.

Against the plan
----------------

Where the first cut differs from the plan by more than its budget:

- Gain at 860 MHz is 18.5 dB at tt and 17.1 dB at slow_hot, against 19 and 16 dB. The tt figure is within half a decibel.
- S11 is -8.8 dB at tt and -8.5 dB at worst, against about -10 dB. The input admittance in the ``sparam`` data of the sign-off run gives 1.2 pF at 48 MHz and 2.0 to 2.2 pF from 500 to 860 MHz at tt, because the current that MF injects lags with the output pole. The binding row (-8 dB) holds.
- The input 1 dB compression point is -3.9 dBm at tt against the plan's -20 dBm. The square law of MCS makes mostly second-order products, which cancel in the differential output and do not compress the fundamental.
- The branch currents agree within 0.2% at tt (``tran``), but I(RLn)/I(RLp) is 0.95 at slow_hot, 0.97 at slow_cold and 1.03 at fast_cold, outside the plan's 1% budget. The CS current comes from a PMOS mirror and the CG current from the NMOS sink, and the two track differently over the corners. Gain imbalance is still 0.75 dB at worst with mismatch. This is left for the corner stage.

Failures met on the way
-----------------------

The figures in this section are from runs of earlier netlists on the schematic, made with ngspice at tt while the design moved, and the current tree does not reproduce them. Where a bench of the project made them, it is named.

Gate resistance noise of MCS
  With MCS drawn as one 600 um device, its share of F - 1 was 1.0 at 500 MHz, of which 0.41 came from gate resistance and 0.30 from the substrate resistances, and channel noise only 0.25. The kit's hv model gives each instance a fixed 35 ohm gate resistance and a substrate resistance that falls with finger width. MCS was split into 8 instances of 75 um, MCG into 3 and the sink into 4, and the share fell to 0.44.

Sink in the triode region
  The first sink (200 um, L = 1 um, 0.5 V across its degeneration) ran at Vds 0.29 V against Vdsat 0.36 V, so its output resistance at ``in`` fell to about 1.8 kohm. The sink became 4 x 75 um at L = 0.6 um and RSINK 212 ohm, which leaves 0.37 V across it at tt.

Replica currents
  With a one-finger replica, MCS drew 4.15 mA instead of 3.6 mA, because the replica's drain sits at 0.8 V and MCS's at 1.35 V. The replica ratio was set from simulation. The MF replica, 0.5 um wide, set MF at 0.24 mA instead of 0.15 mA, and its feed current was cut to 12.5 uA.

Gain and phase balance
  With MCS twice as wide as MCG, ``outp`` was 1.8 dB stronger, because gcg includes the body transconductance of MCG. A narrower MCG balanced the gain, but the faster ``dcg`` node then put ``outp`` 5.5 deg ahead at 860 MHz. CTRIM (150 fF at ``dcg``) matches the ``dcg`` time constant to that of ``x``, leaving 0.3 deg, and MCG was set to 3 x 64 um, leaving 0.07 dB (``balance`` without mismatch).

Mismatch of the CS replica
  With a 9.8 um replica for MCS, the gain imbalance reached 1.01 dB in 30 mismatch samples at tt (``signoff sim`` of ``balance``), and the branch currents spread by 3.4% (one sigma). The replica became four fingers of 9.8 um at 200 uA, and the worst sample fell to 0.37 dB.

Power-up settling
  The ``tran`` bench and its post script found the circuit unsettled at 2 us in the first cut: ``in`` moved 3.6 mV and I(RLn) 5.8% over the last 200 ns. The MCS gate recovers through RCS and CIN (20.7 kohm and 15 pF, 0.3 us) after CIN lifts it at power-up, and the bias decoupling recovers from its own start-up overshoot over about 0.3 us. RCS was cut to 5.3 kohm (80 ns), which still adds only 0.10 to F - 1 at 48 MHz, and the tone was moved to 3 us. In the ``tran`` data of the sign-off run at tt, the load currents then move less than 0.02% and ``in`` 9 uV over the settling window.

Source temperature in .noise
  ngspice 45 takes a resistor's own ``temp`` as an offset from tnom (27 C), not as a temperature, so ``temp=16.85`` put the source at 317 K. The noise benches use ``temp=-10.15``, which gives 290 K at every corner. The ``noise`` post script reads the source temperature back from the source's own output noise and fails unless it is 290 K within 1 K.

Stability case of the review
  MF fifteen times wider did not make the loop ring (ring_ratio 0.019 at worst in the sign-off run's planted case), because MF then takes most of the sink current from MCG, and the loop gain falls with gcg. The review's case is kept as the planted case ``mf_wide``, listed as a miss. A second case (``mf_wide_fed``) grows the sink to carry MF's current, and the loop then latches (ring_ratio 5.0 at 75 ohm, tt), which the stability row catches.
