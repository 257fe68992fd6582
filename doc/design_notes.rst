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
     - 0.876
     - 1.745
     - 0.839
     - 0.999
     - 0.63
     - 0.63
     - 0.26
     - 0.32
     - 58
   * - slow_hot
     - 0.963
     - 1.437
     - 0.891
     - 0.990
     - 0.20
     - 0.65
     - 0.27
     - 0.18
     - 42
   * - slow_cold
     - 0.931
     - 1.475
     - 0.917
     - 1.001
     - 0.33
     - 0.73
     - 0.30
     - 0.25
     - 43
   * - fast_cold
     - 0.782
     - 2.042
     - 0.783
     - 1.008
     - 1.06
     - 0.60
     - 0.24
     - 0.46
     - 62

MCG, MCS and the sink keep at least 0.15 V above Vdsat at every corner, and the branch currents agree within 1% (0.990 at slow_hot, at the edge of the budget). MA keeps 0.18 V at slow_hot, where ``vdd`` is 3.0 V and the loads drop about 0.9 V. The output resistance of MA stays far above 20 RLe at every corner, because its source sees the CG drain.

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
     - -10.99
     - 19.27
     - 3.40
     - 0.15
     - 1.36
     - 20.01
     - 0.32 (sink)
     - 0.996
   * - ff, 3.0 V, 85 C, bcs
     - -11.03
     - 16.53
     - 5.03
     - 0.58
     - 0.38
     - 16.88
     - 0.19 (sink)
     - 0.993
   * - ss, 3.0 V, -40 C, bcs
     - -11.05
     - 18.23
     - 3.60
     - 0.26
     - 0.10
     - 18.73
     - 0.22 (sink)
     - 1.006
   * - ss, 3.0 V, 85 C, bcs
     - -11.24
     - 16.15
     - 5.04
     - 0.49
     - 1.45
     - 16.58
     - 0.18 (sink)
     - 0.994
   * - ff, 3.6 V, -40 C, wcs
     - -10.48
     - 19.68
     - 3.40
     - 0.22
     - 2.16
     - 20.43
     - 0.33 (sink)
     - 0.993
   * - ff, 3.6 V, 85 C, wcs
     - -11.00
     - 17.50
     - 4.79
     - 0.01
     - 1.78
     - 18.19
     - 0.30 (sink)
     - 0.987
   * - sf, 3.3 V, 27 C
     - -11.23
     - 17.84
     - 4.24
     - 0.22
     - 0.38
     - 18.42
     - 0.26 (sink)
     - 0.998
   * - fs, 3.3 V, 27 C
     - -11.04
     - 18.03
     - 4.24
     - 0.24
     - 0.76
     - 18.59
     - 0.26 (sink)
     - 0.996

The least margin is that of MCG, MCS and the sink. MA keeps 0.18 V at ff, 3.6 V, 85 C with wcs passives, where the branch ratio from the transient, 0.987, is 1.3% off and outside the 1% budget. The other crossings stay within 0.8%.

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

The input capacitance was the limit at that stage (the input node section below tells what followed). The input looked like 1.70 pF at 860 MHz (tt, ``sparam`` data of ``make run SIM_ARGS=--schematic``). MCS with its Miller term accounts for about 1.0 pF of it, a share taken from an ngspice run of the first cut with CIN made negligible, and the thick-oxide devices give no more transconductance per capacitance. The S11 stretch row (-10 dB at the worst corner) stays missed for this reason.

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
     - 0.65
   * - RSINK and MSINK
     - 0.30
     - 0.30
     - 0.33
   * - RLp and RLn
     - 0.33
     - 0.37
     - 0.46
   * - MB and MBLD
     - 0.24
     - 0.33
     - 0.41
   * - MCG and MA
     - 0.00
     - 0.10
     - 0.15
   * - RCS
     - 0.04
     - 0.01
     - 0.01
   * - Bias network
     - 0.09
     - 0.00
     - 0.00
   * - MF and RF
     - 0.03
     - 0.03
     - 0.03
   * - F - 1, all devices
     - 1.54
     - 1.65
     - 2.03

The bias network adds 0.09 at 48 MHz, where the noise of the CS replica reaches the MCS gate through RCS, and RCS itself 0.04 (0.10 and 0.12 with RCS at 5.3 kohm). MCG and MA add 0.10 at 860 MHz, where the cancelling of the CG channel noise is no longer complete. The noise figure at tt is 4.24 dB on the schematic and 4.09 dB extracted (``noise`` bench), against the stretch row's 4 dB, which stays missed.

Drawn core
----------

The core is drawn by ``layout/elbal.tcl`` and one layout file per block, and measures 347 x 442 um (0.153 mm2). The bias block fills the lower half, with the PMOS mirror as one common-centroid array of 35 unit fingers and five dummies, and the RN1 units in one row with a dummy at each end. Above a routing channel, the two CIN plates stand on either side of the axis between ``outp`` and ``outn``. MCG, the sink and RSINK sit on the left, MCS on the right, and the cascode row (MA, MBLD, MA, MB, MBLD, MB) and the load row (dummy, RLp, RBLD, RLn, dummy) run across the axis at the top. CF with MF and CFd with MFd stand at equal distances on either side. CPHASE and, above it, CN2 stand on the CG side beside the ``in`` lead, with CN2's top plate on the lead and its bottom plate on the ``dcg`` riser. One ptap ring surrounds the core on ``vss``.

``signoff run signoff/elbal_layout.toml`` finds no DRC error in the kit's deck and an LVS match. LVS does not compare resistor bodies or wire capacitance, so these were read from the extracted netlist (``signoff extract signoff/elbal_layout.toml elbal``):

- RLp, RLn and RBLD extract as the same rppd, w = 4 um and l = 6.85 um, which is 461.4 ohm at tt and 27 C. The two dummies are shorted to ``vss``.
- ``outp`` carries 44.4 fF of wiring and ``outn`` 37.1 fF. They agreed within 0.9% before MA's fingers grew from 12.5 to 16 um, which added coupling from ``outp`` to ``dcg`` (16.0 fF, against 10.6 fF from ``outn`` to ``x``). The phase balance absorbs it (1.3 deg at worst with mismatch).
- ``in`` carries 166 fF, most of it inside MSINK and MCG (47 fF to the sink's source, 47 fF to ``vss``, 35 fF to ``dcg``).

The layout costs each row a little. The schematic figures below come from ``make run SIM_ARGS=--schematic``, the same benches on the xschem netlists with no wiring, and the extracted ones from the sign-off run (``make test``), both at the worst of the four corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - Transient gain at 500 MHz
     - 17.90 dB (slow_hot)
     - 17.74 dB (slow_hot)
   * - Differential gain, 48 to 860 MHz
     - 16.90 dB (slow_hot)
     - 16.61 dB (slow_hot)
   * - Noise figure, 48 to 860 MHz
     - 4.82 dB (slow_hot)
     - 4.71 dB (slow_hot)
   * - S11, 48 to 860 MHz
     - -10.59 dB (fast_cold)
     - -9.63 dB (fast_cold)
   * - Gain imbalance, 30 samples
     - 0.77 dB (fast_cold)
     - 0.72 dB (fast_cold)
   * - Phase error, 30 samples
     - 1.35 deg (slow_cold)
     - 1.30 deg (slow_cold)
   * - Input 1 dB compression
     - -4.4 dBm (slow_cold)
     - -4.3 dBm (slow_cold)
   * - Supply power (tt)
     - 20.94 mW
     - 20.94 mW
   * - Ring ratio
     - 0.0029 (fast_cold)
     - 0.0031 (fast_cold)

The 166 fF of wiring at ``in`` and the diffusion that the extraction counts twice (D3, below) are what the layout costs S11: -10.59 dB on the schematic and -9.63 dB extracted at fast_cold. The noise figure reads lower extracted than on the schematic (4.71 against 4.82 dB at slow_hot), which D4 below explains.

Findings on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Diffusion on ``in`` (D3)
  The extracted netlist gives MFd, one finger of 2.5 um with its drain and source both on ``in``, a source of 75.6 um2 and 529 um of perimeter. That diffusion is not drawn. A KLayout count of the diffusion strips on ``in`` in the GDS (before this stage) found 31 strips of 96.1 um2 in all: the inner strips of MCG and MSINK and the three small strips of MF and MFd, which are exactly what the devices carry in the extracted netlist. MFd's drain and source are on one net, so Magic's netlist writer merges them into one terminal, and for a terminal with no area of its own it writes the node's whole diffusion. Every other device on ``in`` carries its own area, so the node's diffusion is counted twice, through MFd. With MFd's source set to its own strip (0.85 um2, 5.68 um) in a copy of the extracted netlist, S11 at fast_cold reads -9.80 dB instead of -9.63 dB, and the capacitance at 860 MHz 1.78 pF instead of 1.82 pF (``sparam`` run folder of ``signoff sim``, rerun by hand). The layout is correct and stays. The extracted figures at ``in`` are about 45 fF pessimistic, and the sign-off judges them as they are.

Noise figure lower extracted than on the schematic (D4)
  ``noise_devices`` on both netlists at tt and slow_hot puts the difference in the transistors' gate and substrate resistances. The kit's hv model gives each instance a fixed gate resistance (RGO, 35 ohm) and substrate resistances that scale with its fingers. The schematic holds MCS as 8 instances of 8 fingers and the extracted netlist as 64 instances of one finger, so eight times as many of these resistances stand in parallel. On the core before this stage MCS's share of F - 1 fell by 0.09 at tt at every frequency, MB and MBLD by 0.03 and MSINK by 0.01, while the loads, RSINK, RCS and MF moved by 0.001 or less. Split into mechanisms, gate resistance and substrate network fell by 0.14 to 0.16 together while channel noise rose a little. Splitting every multi-finger transistor of the schematic into one instance per finger (by hand, tt) reproduced 92% of the difference at 48 MHz and 40% at 860 MHz, where the split copy's larger junction areas load ``x``. On the built core the extracted F - 1 is lower by 0.13 at 48 MHz and 0.09 at 860 MHz at tt, again mostly in MCS (0.09) and in MB and MBLD (0.03). So the extracted noise figure is optimistic by about 0.1 to 0.2 dB wherever the drawn fingers are single instances, and this is a property of the model card, not margin.

r3_cmc warnings (D8)
  The warnings "voltage is greater than specified by vmax" on the RSINK segments and RSF come from the first direct Newton attempt at the operating point, before ngspice goes on to gmin stepping, in both netlists. The kit's rppd card sets no vmax, so the model's default applies. At the converged point RSINK sits at 0.40 V and 0 V against its bulk and RSF at 1.33 V on both ends. With ``noopiter`` in a copy of the tt ``sparam`` deck no warning is printed and S11 and every data column agree within 5e-9. The extracted and schematic instances agree in terminal order, bulk, w, l and b. The schematic runs print the same warnings at slow_hot (42 warnings on 14 resistors), so they are not specific to the extraction. They are harmless and are left in the logs.

Layout files
  The layout was split into one file per block (``layout/elbal_cg.tcl``, ``elbal_cs.tcl``, ``elbal_fb.tcl``, ``elbal_casc.tcl``, ``elbal_bias.tcl``), a file of shared drawing procedures (``layout/procs.tcl``) and the top file ``layout/elbal.tcl``, which places and wires the blocks. Before any other change, a KLayout XOR of the GDS of the old and the new scripts, flattened from the top cell over every layer and datatype, was empty on all 32 layers, and the top cells had the same bounding box. Each planted fault patch was rewritten against the new files, and the XOR of the GDS of each old patch on the old tree and of each new patch on the new tree was empty too.

Input node
----------

Before this stage the extracted core showed 1.93 pF at ``in`` at 860 MHz at tt, and S11 stood at -8.93 dB at fast_cold. On the schematic at tt (1.70 pF) the capacitance splits as follows, from ngspice runs of copies of the schematic netlist with the benches' source and load, in which CIN was made negligible, the drains of MCS were held at their DC level with their current fed from a source, or CF was returned to ``vss``:

.. list-table::
   :header-rows: 1

   * - Part
     - At 860 MHz (pF)
   * - Gate of MCS, through CIN
     - 0.90
   * - Miller term of MCS (``x`` follows the gate at about -2)
     - 0.27
   * - MF's current, which lags with the ``outp`` pole
     - 0.16
   * - MCG, the sink and MFd
     - 0.37
   * - Wiring and junctions of the drawn core
     - 0.23

Every part of the MCS share scales with gmCS, which the gain and the cancelling set, and the hv devices give no more transconductance per capacitance at this current. A higher RL or a higher current density would buy it back, but MA and MCG have 0.18 to 0.20 V of margin at slow_hot and 3.0 V, and this stage was to keep the margins of the gain at slow_hot (16.58 dB extracted), the noise figure and the gain and phase balance.

What was built
~~~~~~~~~~~~~~

``dcg``, the source of MA, follows ``in`` with a gain of about 1.8 at 48 MHz and 1.6 to 1.7 at 860 MHz, lagging by about 20 deg there. A MIM capacitor CN2 (14 x 14 um, 0.30 pF) from ``dcg`` to ``in`` therefore looks like CN2 (1 - Adcg), about -0.18 pF, at ``in``. It takes its current from the CG path's own low-impedance node, so it adds no load on ``outp`` and needs no dummy on ``outn``. It loads ``dcg`` with about 0.12 pF, so CPHASE shrinks from 10 x 10 to 5 x 5 um and the two together keep the ``dcg`` time constant close to that of ``x``. The rest of the change trims the CS side and gives the gain back:

- MCS fingers from 9 to 8.5 um (8 x 68 um), with the replica MCSR at four 8.5 um fingers, so the CS current stays 16 times the replica's;
- MCG fingers from 8 to 8.5 um (3 x 68 um), which holds the gain balance against the narrower MCS;
- MA fingers from 12.5 to 16 um (2 x 64 um), which lowers MA's gate-source voltage and gives MCG margin at slow_hot;
- RLp, RLn, RBLD and the load row's dummies from 6.5 to 6.85 um (about 465 ohm), and RCAS from 57 to 52 kohm, which hold the gain at slow_hot with MA's margin where it was;
- RCS from 5.3 to 15.6 kohm, so that its own noise and that of the CS replica stay off the MCS gate at 48 MHz (0.12 and 0.10 of F - 1 before, 0.04 and 0.09 after, ``noise_devices`` on the schematic at tt).

CN2 closes a second positive loop (``in``, MCG, ``dcg``, CN2). The ``loop`` bench opens both loops, MF's and CN2's, and prints their return ratio; at 500 MHz it is 0.04 to 0.06, and its largest value, 0.13 at slow_hot, lies at 20 GHz, where ``dcg`` no longer follows ``in`` and CN2 only loads the node (``signoff sim`` of ``loop``, extracted core).

Attempts
~~~~~~~~

Three other changes were simulated and not built. Their figures come from ngspice runs of modified copies of the schematic netlist with the benches' source and load, at the four corners of the locked limits, and IIP2 from the ``twotone`` deck and its post script at tt (tones at 300 and 500 MHz, difference product at 200 MHz). The reference is the schematic with only RCS changed. The imbalance is the nominal one, without mismatch.

.. list-table::
   :header-rows: 1

   * - Change
     - C at 860 MHz, worst (pF)
     - Gin at 860 MHz (mS)
     - S11, worst (dB)
     - Gain, worst (dB)
     - NF tt / worst (dB)
     - Imbalance, worst (dB)
     - IIP2 at tt (dBm)
   * - Reference (RCS 15.6 kohm)
     - 1.80
     - 13.5 to 17.5
     - -9.82
     - 16.90
     - 4.31 / 4.90
     - 0.36
     - 7.65
   * - 1: MCS fingers 7.5 um, MCG 6.5 um, CPHASE 9 x 9 um, MF and MFd 2 um
     - 1.51
     - 12.4 to 16.5
     - -10.99
     - 16.36
     - 4.30 / 4.89
     - 0.45
     - 8.31
   * - 2: CN of 10 x 10 um from ``outp`` to ``in``, a dummy of 8.5 x 8.5 um from ``outn`` to ``vss``
     - 1.57
     - 11.5 to 15.7
     - -9.93
     - 15.85
     - 4.21 / 4.83
     - 0.87
     - 7.32
   * - 3: CN2 14 x 14 um, CPHASE 7 x 7 um, MCS fingers 8 um
     - 1.48
     - 12.4 to 16.8
     - -11.20
     - 16.51
     - 4.26 / 4.85
     - 0.59
     - 8.21
   * - Built: CN2 14 x 14 um, CPHASE 5 x 5 um, MCS and MCG fingers 8.5 um, MA 16 um, loads 6.85 um, RCAS 52 kohm
     - 1.58
     - 13.0 to 17.3
     - -10.71
     - 16.96
     - 4.24 / 4.82
     - 0.43
     - 7.89

Attempt 1 cuts the most capacitance from MCS but costs 0.54 dB of gain at slow_hot, and Gin falls below 13.3 mS. Attempt 2 is the plan's neutralization from ``outp``: its lag turns into 2 mS of negative conductance, and the load on both outputs costs 1 dB of gain. Attempt 3 costs 0.39 dB of gain at slow_hot. The built set keeps the gain and loses 0.07 dB of nominal balance at slow_hot, which the mismatch runs on the extracted core do not show (below). IIP2 moves with MCS's width and overdrive as D9 of the review says: +7.65 dBm for the reference, +7.89 dBm built, and +8.31 dBm for the narrowest MCS.

Extracted figures
~~~~~~~~~~~~~~~~~

On the extracted core (``signoff sim`` of ``sparam``, ``noise`` and ``balance`` at each corner, which the sign-off run repeats):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Built
   * - C at 860 MHz, worst corner
     - 1.9 to 2.0 pF (D2 of the review)
     - 1.82 pF (fast_cold)
   * - Gin at 860 MHz, over the corners
     - 13.5 to 17.5 mS (57 to 74 ohm, D2 of the review)
     - 13.1 to 17.3 mS
   * - S11, worst corner
     - -8.93 dB (fast_cold)
     - -9.63 dB (fast_cold)
   * - Gain, least, worst corner
     - 16.58 dB (slow_hot)
     - 16.61 dB (slow_hot)
   * - NF at tt
     - 4.18 dB
     - 4.09 dB
   * - NF, worst corner
     - 4.82 dB (slow_hot)
     - 4.71 dB (slow_hot)
   * - Gain imbalance, 30 samples
     - 0.72 dB (fast_cold)
     - 0.72 dB (fast_cold)
   * - Phase error, 30 samples
     - 3.17 deg (slow_hot)
     - 1.30 deg (slow_cold)
   * - IIP2 at 200 MHz, tt (``twotone``, 300 and 500 MHz)
     - +7.8 dBm (D9 of the review)
     - +7.97 dBm

Both stretch rows stay missed after the three recorded attempts and the built change. S11 at the worst corner is -9.63 dB against -10 dB, and the core's own capacitance (1.82 pF at fast_cold) is far from the 1.3 pF that the plan allowed with the pad. About 45 fF of it is diffusion that the extraction counts twice (D3, above). Without it S11 at fast_cold reads -9.80 dB. What holds the rest is the MCS share, which scales with the gain that may not fall. The noise figure at tt is 4.09 dB against 4 dB, highest at 860 MHz. Its shares there (extracted, ``noise_devices``) are MCS 0.44, the loads 0.38, MB and MBLD 0.30 and the sink 0.29 of F - 1 = 1.56. Each of them falls only with more gain or more drop, which 3.0 V does not leave: a noiseless sink alone would take the noise figure at 48 MHz from 4.22 to 3.56 dB (schematic before this stage, an ideal current source in its place), but its noise can only fall with more voltage across RSINK, and the sink keeps only 0.18 V above Vdsat at ss, 3.0 V, 85 C with bcs passives.

The input conductance at 860 MHz is 13.1 mS at slow_hot, 0.2 mS under the plan's 13.3 mS, mostly because CN2's lag adds a negative conductance of about 0.9 mS. S11 there is -9.64 dB, so it is not the worst corner.

Gain balance at the crossings
-----------------------------

The review of the drawn core found the nominal gain imbalance at 0.72 dB at ff, 3.0 V, 85 C with bcs passives, where one of 30 mismatch samples reached 0.95 dB (D1), and asked for 0.4 dB or less at every corner and crossing. That was not reached. On the schematic (nominal, ngspice runs of the built sizes with the benches' source and load) the imbalance runs from -0.43 dB at slow_hot (``outn`` stronger) to +0.58 dB at ff, 3.0 V, 85 C with bcs passives (``outp`` stronger). The spread of about 1 dB has three parts, measured on the schematic of the core before this stage at ff, 3.0 V, 85 C:

- The resistor corner. With wcs instead of bcs resistors the imbalance fell from +0.65 to +0.05 dB. Making RL 11% longer alone moved it by -0.10 dB, RINR (which sets the level of ``in`` and so MCG's body effect) by -0.08 dB, and the sink and replica resistors together by -0.09 dB.
- Temperature. At ff and 3.6 V with wcs passives the imbalance is -0.22 dB at -40 C and +0.01 dB at 85 C (schematic, built sizes).
- Headroom at 3.0 V and 85 C. At slow_hot MCG keeps 0.20 V and MA 0.18 V above Vdsat. Raising ``in`` by 0.1 V there took the imbalance from -0.30 to -0.91 dB.

Four attempts were simulated on the built sizes with the loads at 6.7 um (nominal, the four corners and the eight crossings, worst value):

.. list-table::
   :header-rows: 1

   * - Change
     - Worst nominal imbalance (dB)
     - Worst phase error (deg)
   * - None
     - 0.60 (ff, 3.0 V, 85 C, bcs)
     - 2.14
   * - CPHASE 7 x 7 um
     - 0.52 (slow_hot)
     - 3.38
   * - MCG fingers 8 um
     - 0.59 (slow_hot)
     - 2.13
   * - RINR 11% longer (``in`` 0.08 V higher)
     - 0.75 (slow_hot)
     - 2.05
   * - MB and MBLD at L = 0.7 um
     - 0.62 (slow_hot)
     - 4.54

Each trim only moves the spread from one end to the other. The signed nominal figure below is positive where ``outp`` is stronger. ``balance`` with 30 mismatch samples at every crossing, on the extracted core (``signoff sim signoff/crossings/elbal_crossings.toml balance --corner CROSSING``), gives:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Nominal imbalance, schematic (dB)
     - Worst of 30 samples, extracted (dB)
     - Worst phase error of 30 samples, extracted (deg)
   * - ss, 3.6 V, -40 C, wcs
     - -0.15
     - 0.45
     - 1.73
   * - ff, 3.0 V, 85 C, bcs
     - +0.58
     - 0.91
     - 0.82
   * - ss, 3.0 V, -40 C, bcs
     - +0.26
     - 0.60
     - 0.24
   * - ss, 3.0 V, 85 C, bcs
     - +0.49
     - 0.79
     - 1.90
   * - ff, 3.6 V, -40 C, wcs
     - -0.22
     - 0.59
     - 2.55
   * - ff, 3.6 V, 85 C, wcs
     - +0.01
     - 0.29
     - 1.86
   * - sf, 3.3 V, 27 C
     - +0.22
     - 0.52
     - 0.62
   * - fs, 3.3 V, 27 C
     - +0.24
     - 0.55
     - 1.02

The gain_imbalance row (1 dB, the four corners of the locked limits) holds with 0.72 dB at worst (fast_cold). At the crossing ff, 3.0 V, 85 C with bcs passives the worst sample reaches 0.91 dB, so a larger mismatch draw there could exceed 1 dB. The nominal figure of 0.4 dB stays open in ``signoff/pending``.

Input pad
---------

``elbal_pad`` is the bond pad and the ESD diodes that a tuner chip puts in front of ``in``. It is a leaf of its own (``xschem/elbal_pad.sch``, ``layout/elbal_pad.tcl``) and is not part of the core's layout. The pad is 84.2 x 84.2 um of TopMetal2 under an 80 x 80 um passivation opening. Two dantenna from ``vss`` to ``in`` and two dpantenna from ``in`` to ``vdd``, each 1.26 x 27.78 um as in the kit's I/O diode cells, sit 11.2 um from the opening, each pair in its own guard ring (ptap on ``vss``, ntap on ``vdd``). One via stack between the pairs joins them to a short TopMetal2 tab. The cell measures 84.2 x 100.7 um (8476 um2).

``signoff run signoff/elbal_pad.toml`` finds no DRC error and an LVS match, and its one row, the capacitance at ``in`` at 860 MHz with ``in`` at 0.85 V (bench ``padcap``), reads 132.4, 133.3 and 131.0 fF at tt, slow_hot and fast_cold against 300 fF, extracted. On the schematic the diodes alone give 63.3 fF at tt. The extracted netlist (``signoff extract signoff/elbal_pad.toml elbal_pad``) adds 69.0 fF of wiring on ``in``: 53.6 fF to ``vss`` and 15.5 fF to ``vdd``, of which the pad alone is 33.4 fF and each generated diode's contact Metal1 about 6 fF. The conductance of about 0.2 mS at ``in`` comes from the series resistance in the kit's diode model, not from the layout.

The ``pad`` bench puts the 75 ohm source, the 1 nF board capacitor, a bond wire (``lbond``, 1 nH, or 3 nH for the real part of Yin and the ring ratio), the extracted pad and the extracted core in series. Its rows are the project's own in ``signoff/elbal.toml``: S11 -8 dB, NF 5.5 dB, the least real part of Yin from 10 MHz to 20 GHz above 0, and the ring ratio 0.1 at 50, 75 and 100 ohm. In the sign-off run S11 behind the pad is -9.74 dB at worst (fast_cold), a little better than at the core's own pin (-9.63 dB), because the bond wire tunes out part of the input capacitance. The noise figure is 4.76 dB at worst (slow_hot). The least real part of Yin always falls at 20 GHz, the top of the sweep, where the bond wire dominates, and with 3 nH it is only 5 to 6 uS above zero at every corner. On the core before this stage, doubling and quadrupling the points per decade moved S11 and the least real part by less than 0.01% (tt, 1 and 3 nH).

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
     - 5.22 / below the floor
     - 10.98 / 10.34
     - 3.18 / 4.89
   * - 860 MHz, 1 MHz apart, fast_cold
     - 4.41 / 6.79
     - 13.08 / 11.93
     - 2.12 / 3.46
   * - 300 and 500 MHz, tt
     - 8.49 / 9.31
     - 9.61 / 9.38
     - 7.57 / 7.97

These figures come from ``make records`` on the built input node (21 minutes). The model's IIP3 reads 0.8 and 2.4 dB low where both figures could be taken, and its IIP2 agrees within 1.7 dB. At 19 of the 35 points one or both third-order sidebands of a 1 MHz pair fall below the records' floor, in the model and, at 500 MHz at tt, in the transistors too, and the records list those points as failed. Before the input node changed, every point was measured. The two sidebands are far from equal, which D6 of the review of the drawn core points at as second-order products at the tone spacing acting through the bias nets. That was not separated here. On the tt card of an earlier fit, setting the second-order terms of MCG and MCS to zero raised the model's IIP3 at 500 MHz by about 10 dB, while the third-order terms moved it by 0.3 dB, so with these tones most of the third-order product comes from second-order products that mix again. The in-band IIP2 is set by MCS's own second-order current, which the cancelling does not remove (D9).

With ``bias_swap`` applied, the transistors' gain at 500 MHz falls to 0.80 dB at tt while the model, fitted from the unchanged leaves, keeps 18.69 dB, and gain_err_db is 17.6 to 21.6 dB over the corners (the fault's run in the sign-off on a clean clone, extracted).

Gain-step bypass
----------------

The bypass lowers the differential gain by about 13 dB for strong cable channels. The pin ``byp`` (0 V normal, ``vdd`` bypass) drives two inverters (``elbal_drv``), whose outputs ``byp_off`` and ``byp_on`` switch the block ``elbal_steer``. In the bypass, steering devices in parallel with the cascodes take most of each path's signal current at the cascode sources and return it to ``vdd``, so only a fixed share reaches the loads. Nothing is added at ``in``, and no switch sits in the signal path.

What limits the linearity
~~~~~~~~~~~~~~~~~~~~~~~~~

Before choosing the structure, the compression and the third-order products of the built core were taken apart on the schematic at tt. Compression comes from ngspice runs of the ``p1db`` deck of the previous stage with every node saved, and IIP3 from two tones at 500 and 510 MHz (-22 dBm each), with each part made the only nonlinear one by replacing the others with linear controlled sources of their operating-point gm, gmb and gds and fixed capacitances.

In the normal mode the CG half compresses first. From -30 to -4 dBm the gain from ``in`` to ``outp`` falls 3.9 dB while that to ``outn`` rises 0.4 dB and ``v(in)`` itself rises 1.1 dB, because the input conductance falls. At -4 dBm the pin swings 0.26 V peak against MCG's 0.24 V of overdrive, so MCG cuts off on the positive peaks, and MA comes within about 0.05 V of its Vdsat on the negative ones.

.. list-table:: IIP3 at 500 MHz with one part nonlinear (schematic, tt)
   :header-rows: 1

   * - Nonlinear part
     - Normal mode (dBm)
     - Bypass (dBm)
   * - None
     - +23.4
     -
   * - Cascodes MA, MB, MBLD (and in the bypass MAS, MBS), inputs linear
     - +6.1
     - +6.9
   * - MCG alone
     - +13.7
     -
   * - MCS alone
     - +14.7
     -
   * - MF alone
     - +14.8
     -
   * - The sink alone
     - +24.1
     -
   * - The bias block alone
     - +22.9
     -
   * - The whole circuit
     - +9.0
     - +7.1

The cascode stage sets IIP3 in both modes. ``dcg`` swings 1.7 times as much as ``in`` and feeds its nonlinear voltage back to ``in`` through CN2, and ``x`` swings about twice as much as ``in`` across MB and MBLD. Each input device alone gives about +14 to +15 dBm referred to the pin. In the normal mode their terms partly cancel those of the cascodes. In the bypass the cascode nodes swing less, but MCG, MCS, MF and the sink still see the pin, which the match holds at half the source voltage in both modes, so the input-referred linearity does not rise with the step.

Structure and sizes
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Job
   * - MAS
     - 14 x 32 um, L 0.6 um (fingers of MA)
     - from ``dcg`` to ``vdd``, gate ``gsa``; 0.22 of the CG current reaches ``outp`` in the bypass
   * - MBS
     - 15 x 50 um, L 0.8 um (MB's device)
     - from ``x`` to ``vdd``, gate ``gsb``; 0.11 of the CS current reaches ``outn``
   * - MPA, MPB
     - PMOS 400 um and 1000 um
     - connect ``gsa`` to ``vb_cas`` and ``gsb`` to ``vb_casn`` in the bypass, about 10 ohm
   * - MDA, MDB
     - NMOS 4 um
     - hold ``gsa`` and ``gsb`` at ``vss`` in the normal mode
   * - CD with MSD, MUD
     - MIM 17 x 17 um (0.45 pF), NMOS 60 um, PMOS 0.5 / 20 um
     - capacitance on ``dcg`` in the bypass only; ``td`` held at ``vdd`` otherwise
   * - MCG
     - 3 x 73.6 um, fingers 9.2 um (were 8.5 um)
     - centres the normal mode's gain balance over the corners with the off steering devices drawn
   * - Driver
     - two inverters, 16 / 8 um, and a weak pull-down on ``byp``
     - ``byp_off`` (low in the bypass) and ``byp_on``; an open ``byp`` selects the normal mode

MAS and MA share their source and, in the bypass, their gate, and have the same length and finger width, so the share that reaches ``outp`` is a ratio of widths, 128 / (128 + 448). MB and MBS are the same device, so ``outn`` receives 100 / (100 + 100 + 750) of MCS's current, half of the CG side's share. The step is therefore the same on both sides to first order and holds over the corners. The steering devices keep the cascodes' current density, so the outputs' DC level rises in the bypass, alike on both sides.

Steering lowers the impedance of ``dcg`` more than that of ``x``, because the capacitance at ``dcg`` (CN2, CPHASE, MCG's drain) does not grow with the steering devices' width, while at ``x`` the wide MBS brings its own. Without CD, ``outp`` led ``outn`` by 9 deg at 860 MHz in the bypass. CD adds capacitance at ``dcg`` in the bypass alone, so the two time constants match again. In the normal mode the off steering devices and the extracted wiring of the band load ``dcg``, whose impedance is the higher, more than ``x``, so ``outp`` lost about 0.5 dB at 860 MHz at the slow corners. MCG's fingers grew from 8.5 to 9.2 um, which centres the gain balance over the corners again.

Attempts
~~~~~~~~

Four structures were simulated on the schematic with the benches' source and load. The figures of the first three come from ngspice runs of modified copies of the schematic netlist at the four corners of the locked limits, with the same AC, ``.noise``, transient and two-tone decks as above. Those of the built one come from the benches of this project (``signoff sim`` on the schematic). The noise figure is the largest from 48 to 860 MHz at tt in the normal mode, against 4.24 dB without the bypass, and the compression point in the bypass is the differential one of a 2 us hold at tt.

.. list-table::
   :header-rows: 1

   * - Structure
     - Step at 48 / 500 / 860 MHz, tt (dB)
     - Bypass balance at 860 MHz, worst corner, nominal
     - Normal NF at tt (dB)
     - Bypass P1dB, IIP3 at tt (dBm)
   * - The reviewed plan: MAS and MBS gated through small transmission gates
     - 12.9 / 11.6 / 10.4
     - -2.55 dB, 8.9 deg (tt)
     - not taken
     - not taken
   * - MAS and MBS gated from the bias nets, each behind a series NMOS switch at its source (640 and 280 um), with a switched capacitor on the CG side
     - 12.9 / 13.6 / 14.4
     - -0.96 dB, 2.95 deg (slow_hot)
     - 4.44
     - not taken
   * - A switched shunt at each output (PMOS 150 um and 40 ohm to ``vdd``), no steering
     - 14.0 / 13.6 / 12.9
     - +0.18 dB, 2.7 deg (tt)
     - 4.26
     - -1, +6.4
   * - Built: MAS and MBS gated through 400 and 1000 um PMOS passes, CD on ``dcg`` in the bypass
     - 13.16 / 13.01 / 12.88
     - -0.36 dB, 1.0 deg (slow_cold, slow_hot)
     - 4.48
     - +5.9, +7.1

The shunt at the outputs adds almost no noise in the normal mode, because nothing is added at ``dcg`` or ``x``. But its step follows the normal mode's output pole, since the bypass lowers the output impedance five times, so the step falls by about 1.4 dB across the band (1.6 to 1.8 dB at slow_hot with the real rppd). At large signals the cascodes must then carry the whole swing of MCS's current, ``x`` collapses, and the compression point falls to about -1 dBm. Steering at the cascode sources holds ``x`` and ``dcg`` low, keeps the output pole of the normal mode and holds the step within 0.5 dB over the band, at the price of the junctions on ``dcg`` and ``x``. The series switches of the second structure put their own junctions there and spread the step over the corners with their on-resistance.

No structure reached the noise budget of the normal mode together with the bypass's own rows, and none raised IIP3. IIP3 stays in ``signoff/pending`` with these attempts, because the devices that set it (the cascode stage, then MCG and MCS at the pin) see the same swing in both modes.

The normal mode with the bypass drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before comes from ``signoff sim`` of the named bench on the extracted core of the previous stage, and after from the sign-off run of this one (``.ci/run`` on a clean clone). The extracted figures in the earlier sections of these notes predate the bypass.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - Budget
   * - Capacitance at ``in``, 860 MHz, tt / fast_cold (``sparam``)
     - 1.732 / 1.82 pF
     - 1.806 / 1.899 pF
     - at most +0.1 pF
   * - Noise figure at tt, largest in band (``noise``)
     - 4.09 dB
     - 4.37 dB
     - at most +0.1 dB, missed
   * - S11 at fast_cold (``sparam``)
     - -9.63 dB
     - -9.33 dB
     - -8 dB (row)
   * - S11 behind the pad, 1 nH, fast_cold (``pad``)
     - -9.74 dB
     - -9.42 dB
     - -9 dB
   * - Least gain at slow_hot (``gain_drawn`` of ``signoff run signoff/elbal_layout.toml``)
     - 16.61 dB
     - 16.17 dB
     - 13 dB (row)

The capacitance at ``in`` grows by 0.08 pF, mostly through the gate-drain coupling of MCS to ``x``, which now carries MBS's junctions, and through the longer leads. The noise figure grows by 0.28 dB at 860 MHz, where the capacitance on ``dcg`` and ``x`` lets the noise of MA, MB and MBLD reach the outputs and lowers the gain of both paths. On the schematic at tt the shares of F - 1 at 860 MHz rose from 1.65 to 1.83 (``noise_devices``), with MB +0.05, MA +0.05, MCS +0.04 and the loads +0.04. The budget of 0.1 dB is missed and stays in ``signoff/pending``. The gain at slow_hot falls by 0.44 dB, which the later rework of MCS has to take into account.

The output DC levels rise in the bypass, alike on both sides, because the loads carry only a fifth of the current (``dcop`` on the schematic in both configurations):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``outp``, ``outn`` normal
     - ``outp``, ``outn`` bypass
     - ``in`` normal, bypass
   * - tt
     - 2.40, 2.40 V
     - 3.10, 3.10 V
     - 0.876, 0.880 V
   * - slow_hot
     - 2.00, 2.01 V
     - 2.78, 2.78 V
     - 0.963, 0.971 V
   * - fast_cold
     - 2.80, 2.80 V
     - 3.42, 3.42 V
     - 0.782, 0.786 V

``in`` moves by 4 to 8 mV between the modes (``modeswitch`` of the sign-off run, extracted, 7.7 mV at slow_hot), because MA and MAS together carry MCG's current at a lower gate-source voltage, ``dcg`` rises by 0.2 V, and MCG's output conductance passes a little of it to ``in``.

Two tones in the bypass
~~~~~~~~~~~~~~~~~~~~~~~

One two-tone transient of the extracted core in the bypass at tt (``signoff sim signoff/elbal_bypass.toml twotone --corner tt --at amp=0.2449``, tones at 499.5 and 500.5 MHz, -10 dBm available each) gives third-order sidebands of -27.8 dBc (lower) and -30.2 dBc (upper), 23.3 and 20.9 dB over the floor, so IIP3 is +3.9 dBm from the worse sideband and +5.1 dBm from the other. At -15 dBm per tone the upper sideband stood only 19.7 dB over the floor, so that run gives no figure. IIP2 is +9.7 dBm for the sum product and +2.6 dBm for the difference product. The goal of +15 dBm is missed by 11 dB. The cascode stage and the input devices set it, as the ablation above shows, and the step cannot move them, because the pin carries the same swing in both modes. The miss stays in ``signoff/pending``.

Compression with a settled bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``p1db`` bench holds two levels near the compression point for 1.65 us each, five times the slowest time constant of the board capacitor. On the schematic (``signoff sim`` of ``p1db`` in each configuration):

.. list-table::
   :header-rows: 1

   * - Mode, corner
     - P1dB
     - Mean of ``in``, small and the two levels
     - ``outp``, ``outn`` alone at the point
     - Least Vds - Vdsat of MA, MSINK, MCG
   * - normal, tt
     - -3.55 dBm
     - 0.876, 0.950, 1.003 V
     - -4.10, +1.38 dB
     - -0.33, 0.11, 0.30 V
   * - bypass, tt
     - +5.93 dBm
     - 0.881, 1.539, 1.809 V
     - -14.65, +4.81 dB
     - 0.43, 0.03, -0.11 V
   * - normal, slow_cold
     - -4.73 dBm
     - 0.931, 0.975, 1.009 V
     - -3.85, +1.11 dB
     - -0.39, 0.15, -0.03 V
   * - bypass, slow_cold
     - +5.74 dBm
     - 0.936, 1.502, 1.742 V
     - -15.06, +4.81 dB
     - 0.26, 0.08, -0.09 V

The mean of ``in`` rises by up to 0.9 V at the bypass's compression point, because MCG cuts off on the positive peaks and the board capacitor charges. The old 60 ns runs read 0.6 dB high in the normal mode and 2.5 to 3.2 dB high in the bypass. In the normal mode MA leaves saturation at the negative peaks near compression. In the bypass MCG does, and the CG output is then 15 dB down while the CS output is 5 dB up, so the differential figure meets +5 dBm only because the two halves move in opposite directions. The datasheet says so.

CI time
~~~~~~~

With the bypass configuration, the settled ``p1db`` in both modes and ``modeswitch``, the first full sign-off of ``signoff/elbal.toml`` took 41 minutes (162 CPU minutes), most of it in the transients of ``pad`` (36 runs), ``tran``, ``stab`` and the stability faults. These now run on the netlist with its parallel fingers merged (``measure/merged.py``), and ``.ci/run`` on a clean clone with an empty HOME took 23 min 45 s (99 CPU minutes on 8 cores), while one more core ran the two-tone record above.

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
  With MCS twice as wide as MCG, ``outp`` was 1.8 dB stronger, because gcg includes the body transconductance of MCG. A narrower MCG balanced the gain, and a capacitor at ``dcg`` (CPHASE, 10 x 10 um, until CN2 took over most of its load) matches the ``dcg`` time constant to that of ``x``.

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

Ring tie of the CS replica
  With MCSR's fingers cut from 9 to 8.5 um, the Metal1 strips that tie each replica's guard ring to the ``vss`` strap still ended at the old ring edge, 0.25 um away, and the kit's deck found five M1.b notches. The strips now end at the new half height of the cell.

The pad netlist in the sign-off
  The first sign-off run with the ``pad`` bench stopped on all four pad rows, because ``make test`` built the core's netlists but not ``build/netlist/elbal_pad.spice``. ``make test`` and ``make run`` now depend on ``pad``.

A mismatch tail that moves with the layout
  Lengthening RCS alone moved the worst of 30 gain imbalance samples at tt from 0.62 to 0.81 dB on the extracted core, while on the schematic it stayed at 0.60 dB (``signoff sim`` of ``balance``). Magic renumbers the devices when the layout changes, so the fixed seeds deal their mismatch draws to other devices. The tail of 30 samples can therefore move by about 0.2 dB with any change of the layout, and a margin on the balance rows should allow for it.

Drawing the pad
  The kit's diode generator overlaps two devices drawn with ny = 2 and draws broken devices, and its own Via1 over the diode is too narrow for the deck. The pad cell places two one-device cells whose rings share the middle row and draws the Via1 itself. Magic writes dfpad only over the passivation opening, so the TopMetal2 rim around it counted as a pad exit (Pad.fR_TM2). ``layout/magic_layers.py`` widens dfpad over the pad's TopMetal2 after Magic, in the same step that adds EXTBlock over the core's rppd.

Fault patches after the resize
  The new sizes of MCS, MCG and MCSR sit beside the lines that ``mbld_ratio`` and ``mf_wide_fed`` change, so their context no longer matched and they applied only with fuzz. Both were rewritten against the new files with the same change, and every patch in ``tests/faults/`` applies exactly again.

Steering gates behind small switches
  The first bypass took the steering devices' gates to ``vb_cas`` and ``vb_casn`` through transmission gates of 40 um PMOS and 10 um NMOS. Through that resistance the gates of MAS and MBS followed their sources instead of the cascode gates, and the step fell from 12.9 dB at 48 MHz to 10.4 dB at 860 MHz, with 2.55 dB of imbalance and 8.9 deg of phase error in the bypass (schematic, tt). The gates now go through PMOS passes of 400 and 1000 um.

Steering faster on one side
  With the gates fixed, the bypass left ``outp`` 9 deg ahead of ``outn`` at 860 MHz, because steering lowers the impedance of ``dcg`` more than that of ``x``, and the fixed capacitance at ``dcg`` no longer sets a pole near that of ``x``. CD (0.45 pF) is switched onto ``dcg`` in the bypass only, which brings the phase error to 1 deg at the worst corner.

Junctions of the off steering devices
  In the normal mode the junctions and wiring of the off steering band moved the balance at 860 MHz. On the schematic the phase error rose by about 1 deg, and CPHASE was first grown to 8 x 8 um for it. On the extracted core that left ``outp`` 1.02 dB weak on average over 30 samples at slow_hot, and 21 of the 120 samples of the sign-off run failed gain_imbalance (1.29 dB at worst). CPHASE went back to 5 x 5 um, and MCG's fingers grew from 8.5 to 9.2 um, which took the worst sample over the four corners to 0.71 dB (``balance`` with 30 samples, extracted).

Noise through the pull-up of td
  CD hangs from ``dcg`` to ``td``, which a PMOS holds at ``vdd`` in the normal mode. With a 2 um pull-up its channel noise reached ``dcg`` through CD and added 0.03 to F - 1 at 860 MHz (``noise_devices``, schematic, tt). The pull-up is now 0.5 um wide and 20 um long, and its share fell below 0.001.

Series switches that spread the step
  Steering through NMOS switches at the steering devices' sources kept their gates on the bias nets, but the switches' on-resistance grows at 3.0 V and 85 C, so the step spread from 11.8 to 14.9 dB over the corners and the bypass phase error reached 4.3 deg at slow_hot. The gates were switched instead.

A settled compression point
  Each ``p1db`` level used to run 60 ns from the small-signal operating point. Held for 1.65 us, the bypass's levels settled with the mean of ``in`` up to 0.9 V higher, and the compression point 2.5 to 3.2 dB lower than the short runs gave. The bench now takes the figure from held levels only, and runs them on a netlist whose parallel fingers are merged into one instance with m, which the kit's subcircuit passes to its one PSP instance, so the operating point and the small-signal gain agree to 1e-9 V and 1e-8 dB and the run is five times faster.

Gate lines of the planted MF faults
  The fifteen times taller MF of ``mf_wide`` and ``mf_wide_fed`` put its gate line at the top of the new steering band, where it touched the gate bars of MAS and MBS, and LVS of the patched copies failed. Both patches move CF's tabs further from the capacitor and span the gate line over MF.
