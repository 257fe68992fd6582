Design notes
============

Elbal runs about 1.8 mA in each output branch: MCG and the sink on the CG side, MCS with 3.6 mA split between MB and MBLD on the CS side. Every figure in these notes names the run that made it and the netlist it came from. ``make notes`` runs ``dcop`` and ``noise_devices`` on the schematic, ``make crossings`` runs the shortest benches at the crossings on the schematic, and ``make test`` runs the sign-off on the extracted layout.

Bias
----

Every current comes from ``iref``. The sink replica MSR sets ``vb_sink``, and MX, stacked on it, lifts the ``iref`` pin to 2.2 to 2.6 V. A copy of one sink finger (MN1, over RN1 built from the same rppd units as RSINK) feeds the PMOS mirror, and its cascode MN1C, gated from ``iref``, holds its drain near the level of ``in``. So the mirror's reference follows the sink current. The mirror feeds three replicas:

- MCGR over RINR sets ``vg_cg`` and so the DC level of ``in``, and MFR on the same node sets ``vg_f``.
- The stacked pair MBR over MCSR (one MB finger over four MCS fingers) sets ``vg_cs`` and ``vb_casn``. MCS then sees the replica's gate, drain and bulk voltages, and the CS current is 16 times the replica current.
- MAR over RCAS sets ``vb_cas`` for MA.

The reference current source must leave the ``iref`` pin 0.4 V below ``vdd`` at 3.0 V.

Operating point
---------------

``make notes`` (bench ``dcop``, schematic) gives these levels. The branch ratio is taken from the drops across RLn and RLp, which are cut from the same segments. The margin is Vds - Vdsat of one device of each group.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``in`` (V)
     - ``dcg`` (V)
     - ``x`` (V)
     - I(RLn)/I(RLp)
     - MCG margin (V)
     - MCS margin (V)
     - Sink margin (V)
     - MA margin (V)
     - MB rout / RLe
   * - tt
     - 0.869
     - 1.718
     - 0.834
     - 1.000
     - 0.61
     - 0.63
     - 0.25
     - 0.36
     - 61
   * - slow_hot
     - 0.955
     - 1.399
     - 0.885
     - 0.991
     - 0.16
     - 0.65
     - 0.26
     - 0.23
     - 46
   * - slow_cold
     - 0.926
     - 1.449
     - 0.913
     - 1.002
     - 0.31
     - 0.73
     - 0.30
     - 0.30
     - 46
   * - fast_cold
     - 0.777
     - 2.030
     - 0.779
     - 1.009
     - 1.05
     - 0.60
     - 0.23
     - 0.49
     - 65

MCG, MCS and the sink keep at least 0.15 V above Vdsat at every corner, and the branch currents agree within 1%. MA keeps 0.23 V at slow_hot, where ``vdd`` is 3.0 V and the loads drop 0.85 V. The output of MA stays far above 20 RLe at every corner, because its source sees the CG drain.

Crossings
---------

``make crossings`` runs ``dcop``, ``sparam``, ``noise``, ``balance`` (no mismatch) and ``tran`` on the schematic at the crossings of the specification's ranges. Every block works at each of them, and every binding row is met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S11 (dB)
     - Gain (dB)
     - NF (dB)
     - Imbalance (dB)
     - Phase error (deg)
     - Transient gain (dB)
     - Least margin (V)
     - I(RLn)/I(RLp)
   * - ss, 3.6 V, -40 C, wcs
     - -9.94
     - 19.19
     - 3.48
     - 0.03
     - 1.01
     - 19.96
     - 0.31 (sink)
     - 1.006
   * - ff, 3.0 V, 85 C, bcs
     - -10.13
     - 16.42
     - 5.15
     - 0.65
     - 2.79
     - 16.77
     - 0.19 (sink)
     - 0.994
   * - ss, 3.0 V, -40 C, bcs
     - -10.15
     - 18.08
     - 3.81
     - 0.25
     - 2.52
     - 18.60
     - 0.21 (sink)
     - 1.008
   * - ss, 3.0 V, 85 C, bcs
     - -10.37
     - 16.01
     - 5.16
     - 0.47
     - 3.50
     - 16.48
     - 0.18 (sink)
     - 0.996
   * - ff, 3.6 V, -40 C, wcs
     - -9.46
     - 19.62
     - 3.49
     - 0.01
     - 0.61
     - 20.37
     - 0.32 (sink)
     - 1.004
   * - ff, 3.6 V, 85 C, wcs
     - -9.98
     - 17.51
     - 4.90
     - 0.32
     - 0.59
     - 18.12
     - 0.29 (sink)
     - 0.994
   * - sf, 3.3 V, 27 C
     - -10.22
     - 17.75
     - 4.34
     - 0.30
     - 1.92
     - 18.32
     - 0.25 (sink)
     - 1.001
   * - fs, 3.3 V, 27 C
     - -10.03
     - 17.95
     - 4.34
     - 0.34
     - 1.71
     - 18.48
     - 0.25 (sink)
     - 0.999

The least margin is that of MCG, MCS and the sink. MA keeps 0.23 V at ff, 3.6 V, 85 C with wcs passives.

Margin before drawing
---------------------

Before drawing, S11 was to reach -9.5 dB or less and the noise figure 5.0 dB or less on the schematic at every corner and crossing, so that the extracted layout keeps the rows. The first cut gave -8.36 dB (ff, 3.6 V, -40 C, wcs) and 5.01 dB (ss, 3.0 V, 85 C, bcs). Three attempts were recorded. The figures of the first cut and of attempts 1 and 2 come from ngspice runs of earlier schematics, with the benches' source and load, at the four corners and the eight crossings. Those of attempt 3 come from ``make crossings`` on the tree before RL was cut to 450 ohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst S11 (dB)
     - Worst NF (dB)
   * - 1
     - Bias rework for headroom and branch tracking alone
     - -8.05 (ff, 3.6 V, -40 C, wcs)
     - 5.24 (ss, 3.0 V, 85 C, bcs)
   * - 2
     - MF and MFd halved to 2.5 um, ``in`` raised for the sink's headroom
     - -9.01 (ff, 3.6 V, -40 C, wcs)
     - 5.05 (ss, 3.0 V, 85 C, bcs)
   * - 3
     - MA at L 0.6 um, RL 500 ohm, MCS 8 x 72 um, CPHASE 10 x 10 um
     - -9.37 (ff, 3.6 V, -40 C, wcs)
     - 5.08 (ss, 3.0 V, 85 C, bcs, and ff, 3.0 V, 85 C)

After the third attempt, RL went from 500 to 450 ohm for the gain balance at 3.0 V (R2 of the design review), which took the gain imbalance at slow_hot from 0.89 to 0.63 dB with mismatch and cost 0.07 dB of noise figure. With it, both margins are met on the schematic at the four corners of the locked limits (S11 -9.70 dB and NF 4.93 dB at worst, ``make run SIM_ARGS=--schematic``). At the crossings S11 misses its margin by 0.04 dB at one (-9.46 dB) and the noise figure by up to 0.16 dB at two (5.15 and 5.16 dB), both hot with fast passives (``make crossings``). The core was drawn anyway.

Two other changes were simulated and dropped. A plain rppd sink of about 390 ohm took 0.18 pF off the input at 860 MHz but raised the noise figure at tt from 4.10 to 4.19 dB, because the sink's resistance then stands beside the source and upsets the cancellation. A faster CF and RF corner (about 100 MHz) made MF's current lead and took 0.2 pF off the input, but RF's noise raised the largest noise figure at tt from 4.29 to 4.54 dB.

The input capacitance is the limit. The input looks like 1.70 pF at 860 MHz (tt, ``sparam`` data of ``make run SIM_ARGS=--schematic``). MCS with its Miller term accounts for about 1.0 pF of it, a share taken from an ngspice run of the first cut with CIN made negligible, and the thick-oxide devices give no more transconductance per capacitance. The S11 stretch row (-10 dB at the worst corner) stays missed for this reason.

Noise by device
---------------

``make notes`` (bench ``noise_devices``, schematic) gives each group's share of F - 1, as the square of its output noise over that of the source.

.. list-table::
   :header-rows: 1

   * - Group
     - tt, 48 MHz
     - tt, 860 MHz
     - slow_hot, 860 MHz
   * - MCS
     - 0.51
     - 0.53
     - 0.66
   * - RSINK and MSINK
     - 0.30
     - 0.30
     - 0.33
   * - RLp and RLn
     - 0.34
     - 0.40
     - 0.50
   * - MB and MBLD
     - 0.24
     - 0.33
     - 0.42
   * - RCS
     - 0.12
     - 0.01
     - 0.01
   * - Bias network
     - 0.10
     - 0.00
     - 0.00
   * - MF
     - 0.03
     - 0.02
     - 0.02
   * - F - 1, all devices
     - 1.64
     - 1.72
     - 2.11

The bias network adds 0.10 at 48 MHz, where the noise of the CS replica reaches the MCS gate through RCS. The noise figure at tt is 4.34 dB against the stretch row's 4 dB, which stays missed.

Drawn core
----------

The core is drawn by ``layout/elbal.tcl`` and measures 347 x 438 um (0.152 mm2). The bias block fills the lower half, with the PMOS mirror as one common-centroid array of 35 unit fingers and five dummies, and the RN1 units in one row with a dummy at each end. Above a routing channel, the two CIN plates stand on either side of the axis between ``outp`` and ``outn``. MCG, the sink and RSINK sit on the left, MCS on the right, and the cascode row (MA, MBLD, MA, MB, MBLD, MB) and the load row (dummy, RLp, RBLD, RLn, dummy) run across the axis at the top. CF with MF and CFd with MFd stand at equal distances on either side. One ptap ring surrounds the core on ``vss``.

``signoff run signoff/elbal_layout.toml`` finds no DRC error in the kit's deck and an LVS match. LVS does not compare resistor bodies or wire capacitance, so these were read from the extracted netlist (``signoff extract signoff/elbal_layout.toml elbal``):

- RLp, RLn and RBLD extract as the same rppd, w = 4 um and l = 6.5 um, which is 438.7 ohm at tt and 27 C. The two dummies are shorted to ``vss``.
- ``outp`` carries 37.4 fF of wiring and ``outn`` 37.0 fF, which agree within 0.9%.
- ``in`` carries 159 fF, most of it inside MSINK and MCG (47 fF to the sink's source, 44 fF to ``vss``, 31 fF to ``dcg``).

The layout costs each row a little. The schematic figures below come from ``make run SIM_ARGS=--schematic``, the same benches on the xschem netlists with no wiring, and the extracted ones from the sign-off run (``make test``), both at the worst of the four corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - Transient gain at 500 MHz
     - 17.65 dB (slow_hot)
     - 17.58 dB (slow_hot)
   * - Differential gain, 48 to 860 MHz
     - 16.85 dB (slow_hot)
     - 16.58 dB (slow_hot)
   * - Noise figure, 48 to 860 MHz
     - 4.93 dB (slow_hot)
     - 4.82 dB (slow_hot)
   * - S11, 48 to 860 MHz
     - -9.70 dB (fast_cold)
     - -8.93 dB (fast_cold)
   * - Gain imbalance, 30 samples
     - 0.68 dB (fast_cold)
     - 0.72 dB (fast_cold)
   * - Phase error, 30 samples
     - 2.95 deg (slow_hot)
     - 3.17 deg (slow_hot)
   * - Input 1 dB compression
     - -4.0 dBm (slow_cold)
     - -3.9 dBm (slow_cold)
   * - Supply power (tt)
     - 20.95 mW
     - 20.96 mW
   * - Ring ratio
     - 0.0035 (fast_cold)
     - 0.0037 (fast_cold)

The 159 fF at ``in`` is what the layout costs S11: -9.70 dB on the schematic and -8.93 dB extracted at fast_cold. The noise figure reads lower extracted than on the schematic (4.82 against 4.93 dB at slow_hot). The extracted netlist holds each finger as a device of its own (MCS as 64 devices of 9 um), and the kit's model gives each instance its own gate and substrate network. This is the likely cause, but it was not separated further.

Behavioural model
-----------------

``model/elbal.va`` is fitted by the ``model`` bench (``model/extract.py``) from the five leaves, each simulated on its own at the corner's models, temperature and supply. The bias leaf gives the gate voltages at 100 uA. The operating point of the signal leaves follows from passes between them: the CG leaf finds the level of ``in`` with MF's current injected, the FB leaf gives MF's current, and the CS and cascode leaves give the voltage at ``x`` as the crossing of two swept currents. MB and MBLD share ``x`` with a loop gain near -1, so a plain pass between those two leaves diverged (below). The passes stop when no node moves by 0.5 mV, after 5 to 7 passes.

Each leaf is then held at its operating point and driven at one port at a time, and its admittances at 500 MHz give the transconductances, output conductances and capacitances, with RCS and RF taken at 1 MHz. The capacitance between two signal pins of a leaf is kept as two terms, one for the charge on each pin, because a saturated device's drain charge answers its source differently from the reverse. This covers CN2 with MCG's own charge between ``in`` and ``dcg`` (``csdcg`` and ``cdscg``), the sources and drains of MA, MB and MBLD, and the gate and drain of MCS, which reach ``in`` through CIN. The noise current into each held port at 500 MHz gives the noise densities, and DC sweeps of 200 mV fitted over +-50 mV give the second- and third-order terms of MCG, MCS and MF. The wiring of the drawn core is read from the capacitors of the extracted netlist. A coupling between two model nodes stays a coupling, and the rest goes to ground. The model never reads a simulated result of the top level.

The fit on the schematic leaves agrees with the extracted core within 0.10 dB at 500 MHz at the four corners, and the model is low at every one:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dB)
     - Extracted core (dB)
     - gain_err_db
   * - tt
     - 18.68
     - 18.77
     - 0.09
   * - slow_hot
     - 17.81
     - 17.89
     - 0.08
   * - slow_cold
     - 19.94
     - 20.02
     - 0.08
   * - fast_cold
     - 19.33
     - 19.43
     - 0.09

These figures come from the ``model`` bench on the extracted core, one ``signoff sim signoff/elbal.toml model --corner C -j 2`` run for each corner. Against the schematic top level (``signoff sim signoff/elbal.toml model --corner tt --schematic``) the error is 0.02 dB at tt, so most of the 0.09 dB comes with the layout. The model takes the wiring of the extraction on top of the junction areas of the schematic leaves, while the extracted devices carry the junction areas of the drawn fingers, which may count part of the layout's capacitance twice. This was not separated further.

The bench also prints both circuits' figures away from 500 MHz and their noise figures (same run, model against extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 48 / 860 MHz (dB)
     - S11 at 860 MHz (dB)
     - Imbalance at 860 MHz (dB)
     - Phase error at 860 MHz (deg)
     - NF at 500 MHz (dB)
   * - tt
     - 19.38 / 17.59 against 19.45 / 17.69
     - -9.61 against -9.96
     - 0.32 against 0.27
     - 0.22 against 0.57
     - 4.03 against 3.71
   * - slow_hot
     - 18.65 / 16.51 against 18.71 / 16.61
     - -9.20 against -9.64
     - 0.33 against 0.40
     - 1.82 against 0.92
     - 4.53 against 4.21
   * - slow_cold
     - 20.70 / 18.79 against 20.76 / 18.88
     - -9.50 against -9.78
     - 0.23 against 0.29
     - 0.26 against 1.03
     - 3.22 against 2.93
   * - fast_cold
     - 19.93 / 18.43 against 20.00 / 18.53
     - -9.38 against -9.63
     - 0.44 against 0.38
     - 0.08 against 0.76
     - 3.43 against 3.12

The model's gain stays within 0.10 dB of the transistors' at the band edges. Its S11 at 860 MHz is within 0.44 dB of the transistors' and now reads high, and its phase error is within 0.9 deg. S11 and the phase balance should still be taken from the transistors. Its noise figure reads 0.30 to 0.32 dB high at every corner. The noise densities are white and taken one device at a time with the other ports held, and the cause of the difference was not separated.

``make records`` runs the two-tone records of the model and three two-tone runs of the extracted core, and compares them:

.. list-table::
   :header-rows: 1

   * - Check
     - IIP3 model / extracted (dBm)
     - IIP2 sum model / extracted (dBm)
     - IIP2 difference model / extracted (dBm)
   * - 500 MHz, 1 MHz apart, tt
     - 6.46 / 7.66
     - 9.51 / 10.26
     - 5.85 / 6.67
   * - 860 MHz, 1 MHz apart, fast_cold
     - 5.49 / 7.20
     - 10.89 / 11.77
     - 4.96 / 5.86
   * - 300 and 500 MHz, tt
     - 6.74 / 9.63
     - 8.44 / 9.25
     - 6.94 / 7.79

The model is low in every case, by 1.2 to 2.9 dB in IIP3 and 0.8 to 0.9 dB in IIP2. On the tt card of an earlier fit, setting the second-order terms of MCG and MCS to zero raised the model's IIP3 at 500 MHz by about 10 dB, while the third-order terms moved it by 0.3 dB, so with these tones most of the third-order product comes from second-order products that mix again. IIP2 on the differential output is low (4 to 14 dBm) because ``outp`` and ``outn`` come from different devices, so their second-order currents do not cancel. The gap in IIP3 was not separated further.

With ``bias_swap`` applied, the transistors' gain at 500 MHz falls to 0.66 dB at tt while the model, fitted from the unchanged leaves, keeps 18.35 dB, and gain_err_db is 17.7 dB (``signoff sim`` of ``model`` on the patched copy, extracted).

Failures met on the way
-----------------------

The figures in this section are from runs of earlier netlists on the schematic, made with ngspice while the design moved, and the current tree does not reproduce them. Where a bench of the project made them, it is named.

Gate resistance noise of MCS
  With MCS drawn as one 600 um device, its share of F - 1 was 1.0 at 500 MHz, of which 0.41 came from gate resistance and 0.30 from the substrate resistances, and channel noise only 0.25. The kit's hv model gives each instance a fixed 35 ohm gate resistance and a substrate resistance that falls with finger width. MCS was split into 8 instances, MCG into 3 and the sink into 4, and the share fell to 0.44.

Sink in the triode region
  The first sink (200 um, L = 1 um, 0.5 V across its degeneration) ran at Vds 0.29 V against Vdsat 0.36 V, so its output resistance at ``in`` fell to about 1.8 kohm. The sink became 4 x 75 um with about 0.4 V across its degeneration.

Replica currents
  With a one-finger replica, MCS drew 4.15 mA instead of 3.6 mA, because the replica's drain sat at 0.8 V and MCS's at 1.35 V. In the first cut the ratio was set from simulation, and the branch ratio I(RLn)/I(RLp) then moved from 0.95 (slow_hot) to 1.03 (fast_cold). The stacked replica now gives MCS and MCSR the same drain voltage, and the CS mirror ratio stays within 0.2% over the corners.

Short resistor heads
  With the sink copy MN1 degenerated by a long narrow resistor and the sink by a short wide one, the copy ratio moved by 5% over the corners, because the contact heads of rppd do not scale with the body. RSINK and RN1 are now built from one 2 x 6 um unit.

Cascode bias at 3.0 V
  With MP4 at L = 3 um, ``vb_cas`` reached 2.84 V at slow_hot and MP4 fell into its triode region, so MCG kept only 0.07 V above Vdsat. MP4 is now 1 um long, and MA 0.6 um long, which lowers its Vgs by about 0.1 V.

A bias that did not start
  The first version of the new bias gated MN1C from ``vg_cg``, which the mirror itself drives. The operating point converged, but in the power-up transient every current stayed at zero (``tran`` at tt: ``in`` at 0.2 mV after 3 us). MN1C is now gated from the ``iref`` pin, which MX lifts, so no loop remains in the bias. ``make crossings`` runs ``tran`` from 0 V at every crossing, and every one powers up.

Gain balance with a wider MA
  MA at 2 x 75 um gave MCG its headroom but loaded ``outp`` with more drain capacitance than MB puts on ``outn``, and the imbalance at slow_hot reached 1.04 dB without mismatch. MA went back to 2 x 50 um at L = 0.6 um.

Gain and phase balance
  With MCS twice as wide as MCG, ``outp`` was 1.8 dB stronger, because gcg includes the body transconductance of MCG. A narrower MCG balanced the gain, and the capacitor at ``dcg`` (now CPHASE, 10 x 10 um) matches the ``dcg`` time constant to that of ``x``.

Mismatch of the CS replica
  With a 9.8 um replica for MCS, the gain imbalance reached 1.01 dB in 30 mismatch samples at tt (``signoff sim`` of ``balance``), and the branch currents spread by 3.4% (one sigma). The replica became four MCS fingers, and the worst sample fell to 0.37 dB.

Power-up settling
  The ``tran`` bench and its post script found the first cut unsettled at 2 us: ``in`` moved 3.6 mV and I(RLn) 5.8% over the last 200 ns. RCS was cut to 5.3 kohm (80 ns with CIN) and the tone moved to 3 us.

Source temperature in .noise
  ngspice 45 takes a resistor's own ``temp`` as an offset from tnom (27 C), not as a temperature, so ``temp=16.85`` put the source at 317 K. The noise benches use ``temp=-10.15``, which gives 290 K at every corner. The ``noise`` post script reads the source temperature back from the source's own output noise and fails unless it is 290 K within 1 K.

Output capacitance out of balance
  The first drawn core gave ``outp`` 37.4 fF and ``outn`` 36.2 fF, 3.3% apart, because MA's 0.6 um fingers couple about 2 fF more between drain and source than MB's 0.8 um fingers. A Metal3 stub on ``outn`` beside the cascode row takes the difference to 0.9%.

Stability case of the review
  MF fifteen times wider did not make the loop ring in the first cut (ring_ratio 0.019 at worst), because MF then takes most of the sink current from MCG, and the loop gain falls with gcg. The review's case is kept as the planted case ``mf_wide``, listed as a miss. In the first cut a second case (``mf_wide_fed``) grew the sink to 9 devices to carry MF's current, and the loop then latched, which the stability row caught. A sink of 9 devices does not fit the drawn core, so the case now cuts the RSINK units to 2 um and narrows MFR, which puts 1.4 mA into MF with 2.9 mA left in the CG (``dcop``, schematic). The loop still stays stable (ring_ratio 0.026 at worst, ``signoff sim`` of ``stab`` on the patched copy, extracted), so it is listed as a miss too. MF thirty times wider no longer fits the layout. The measurement itself is shown to catch a latch by ``tests/test_measure_stab.py``.

Operating point of the model fit
  The first fit passed the CS leaf's current at ``x`` to the cascode leaf as a current source. MB and MBLD share ``x``, so each pass corrected the last by about its own size, and the passes diverged (1.1 V, then 22 V, at tt, model bench on the schematic leaves). The cascode and CS leaves now sweep ``x`` and the fit takes the crossing of their currents.

Bias nets that move with the signal
  The first model held every bias net ideal and read 0.36 dB high at tt against the extracted core (``model`` bench). At 500 MHz ``vb_casn`` moves by 0.65 times ``v(in)``, ``vb_cas`` by 0.31 and ``vg_cg`` by 0.06 (the model bench's transistor deck at tt, rerun by hand with these nets printed, extracted), because capacitors alone decouple them. The model now has these three nets as nodes, with the bias leaf's admittance and the gates' charge. The admittance is taken with ``vg_cs``, ``vg_f`` and ``vb_sink`` left free, because holding ``vg_cs`` held the source of MBR and made ``vb_casn`` look stiffer than it is. The drain of MBLD became a node too, as its Cgd carries the swing of ``dbld`` onto ``vb_casn``. The error at tt fell to 0.12 dB.

Gate charge of the kit's model
  Reading each gate's capacitance as one reciprocal capacitor gave a negative capacitance at ``dcg``, because the kit's charge-based model does not make a gate's response to its source equal to the source's response to its gate. The model now keeps both terms for each gate.

A compiler limit
  With eleven wiring couplings written as two-terminal branches between model nodes, the compiled model gave NaN at the operating point, while nine or fewer worked, whichever were left out. The couplings are now written as charge on each node's branch to ``vss``, which keeps the same equations and works.

Charge between source and drain
  When CN2 went in from ``in`` to ``dcg``, the ``model`` bench at tt on the extracted core gave S11 at 860 MHz of -8.79 dB against the transistors' -9.96 dB, and a phase error of 10.4 against 0.57 deg. The fit read only each pin's own capacitance, so CN2 stood in the model as a capacitor to ground at both ends, where ``dcg`` really follows ``in`` with a gain of about 1.7. With CN2 and MCG's charge carried between ``in`` and ``dcg``, S11 read -10.80 dB and the phase error 7.3 deg. The rest came from the same omission elsewhere. MA, MB and MBLD each carry about 150 fF from source to drain, which delays each output by 4 to 5 deg at 860 MHz, and MCS's gate and drain charge was missing too. The fit now keeps both terms of every such pair. The MCS gate term also lets the swing at ``x`` return through MCS, which the CS leaf's admittance at ``x`` already holds, so that share is taken out of ``gocs`` and of the capacitance at ``x``. Before that was done, gain_err_db at tt was 0.17 dB, and after it 0.09 dB.

Powers in the synthetic test leaves
  The test leaves of ``tests/cases/synthetic_leaves.spice`` first wrote the cubic terms with ``^``, which in a B source loses the sign of a negative base, and the fitted third-order term came back with the wrong sign. The powers are written as products.

Tolerance of the fit's DC sweeps
  The first sweeps for the second- and third-order terms ran at the corner's ``reltol=1e-4``. Each point then carried an error of about 0.16 uA in a CG current of 1.9 mA, which the fit over +-50 mV turned into a 0.4% error in the second-order term of the synthetic test leaves. The sweep decks now set ``reltol=1e-7`` for the sweep alone, and the test leaves come back within 0.2%.

Supply current of the bias
  The first fit fed the bias leaf's 100 uA from the same source that measured its supply current, so the model drew the reference twice. The reference now comes from a source of its own.

Noise of RCS counted twice
  With RCS as a noise source in the model and its noise also inside the current noise that the CS leaf gives at ``x``, the synthetic test read the model's noise figure 0.03 dB high. The share of RCS (and of RF at MF) at 500 MHz is now computed from the fitted gate network and taken out of the leaf's figure, and the synthetic test agrees within 0.005 dB.

Two points of an AC sweep
  ``ac lin 2 1meg 500meg`` in ngspice 45 returned one point, at 1 MHz. The fit's sweeps use ``ac lin 3 1meg 999meg``, whose middle point is 500 MHz.

Run folders of the two-tone checks
  ``signoff sim`` with ``--at`` names its run folder after the corner and the parameters (``tt_fc_500000000.0_spacing_1000000.0``), so the first ``make records`` found no data for its three transistor checks and recorded them as failed. The records now take the one run folder that starts with the corner's name, and fail if there is not exactly one.

Context of the mbld_ratio patch
  ``tests/faults/mbld_ratio.patch`` was made before ``mfd_size`` was added beside ``mf_size`` in the layout script, and it applied only with fuzz. Its context was refreshed, and every patch in ``tests/faults/`` now applies exactly.
