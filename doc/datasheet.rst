Elbal wideband balun LNA
========================

Elbal is a low-noise amplifier for the terrestrial and cable tuner of a digital television receiver. It takes the single-ended 75 ohm antenna signal from 48 to 860 MHz and gives a balanced differential output that drives the switch pair of a voltage-mode passive mixer. The channel noise of its input device is cancelled at the output, so a common-gate device can match the input without an inductor. It is built in IHP SG13G2 with sg13_hv MOS, runs from 3.0 to 3.6 V over -40 to 85 C, and needs no trim.

Features
--------

- Single-ended 75 ohm input, balanced differential output, 48 to 860 MHz
- Noise cancelling: common-gate input stage, common-source stage on the same input
- No inductor, core area 0.171 mm2 (347 x 492 um) with bias and decoupling
- Gain-step bypass of 12.5 to 13.2 dB, flat within 0.5 dB from 48 to 860 MHz, selected by one CMOS pin
- Differential gain 16.1 dB or more into the mixer load, noise figure 5.1 dB or less, S11 -9.3 dB or less at every corner
- Gain imbalance under 0.72 dB and phase error under 2.3 degrees at 860 MHz with mismatch
- Input 1 dB compression point -4.6 dBm or more at 500 MHz, each level held until the input's bias has settled
- 21 mW from 3.3 V, including the 100 uA reference
- Stable for any source from 50 to 100 ohm
- IIP3 of 9.3 dBm with tones at 300 and 500 MHz (transistors, tt), IIP2 of 8.0 dBm at 200 MHz
- Verilog-A model fitted per corner, for system simulation

The figures of this list come from the sign-off run on the extracted core, in the table below, and the linearity from a two-tone run of the extracted transistors.

Block diagram
-------------

::

   vdd ──┬────────────────┬────────────────┬───────────────┐
        RLp              RLn             RBLD              │
         │ outp ─CF─┐     │ outn ─CFd─MFd  │ dbld          │
        MA          │    MB               MBLD           MF drain
         │ dcg      │     │ x ─────────────┘               │
        MCG  CPHASE │    MCS ── gate: in via CIN, vg_cs via RCS
         │  CN2: dcg to in
         │          │     │                                │
   in ───┼──────────┼─────┼──────────────────────────── MF source
       MSINK        │    vss     MA gate: vb_cas, MB and MBLD gates: vb_casn
       RSINK        └── MF gate (bias vg_f via RF)   MCG gate: vg_cg

   bypass: MAS from dcg to vdd and MBS from x to vdd, gates on vb_cas and vb_casn
           when byp is high, on vss otherwise; CD switched onto dcg when byp is high

The common-gate device MCG sets the input conductance and drives ``outp`` through the cascode MA. The common-source device MCS senses the same input through CIN and drives ``outn`` through MB. The channel noise of MCG reaches both outputs in phase and cancels in the differential output, while the signal arrives in antiphase and adds. MCS carries twice the current of MCG, and the bleeding device MBLD takes half of it into its own resistor RBLD, so both loads carry 1.9 mA and RLp, RLn and RBLD are identical. The source follower MF, driven from ``outp`` through CF, feeds part of the output back to the input and lowers the input conductance, so MCG can run at a higher transconductance than 1/75 ohm. MFd and CFd give ``outn`` the same load. CN2, from the source of MA back to ``in``, cancels part of the input capacitance, because that node follows ``in`` with a gain of about 1.7, and with CPHASE it sets the phase of ``outp`` against ``outn``. A bias block derives every gate voltage from the reference current through replicas of the signal devices. In the gain-step bypass, steering devices in parallel with the cascodes take a fixed share of each path's current to ``vdd`` (below).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Description
   * - ``in``
     - input
     - RF input, 75 ohm. The pin sits at 0.76 to 0.99 V DC and must be AC-coupled.
   * - ``outp``
     - output
     - Non-inverting output, DC level about ``vdd`` - 0.9 V, and about ``vdd`` - 0.2 V in the bypass.
   * - ``outn``
     - output
     - Inverting output, DC level about ``vdd`` - 0.9 V, and about ``vdd`` - 0.2 V in the bypass.
   * - ``iref``
     - input
     - Reference current, 100 uA into the pin. The pin sits at 2.2 to 2.6 V.
   * - ``byp``
     - input
     - Mode, CMOS level from 0 V to ``vdd``: low for the normal mode, high for the gain-step bypass. A weak pull-down selects the normal mode when the pin is open.
   * - ``vdd``
     - supply
     - 3.0 to 3.6 V.
   * - ``vss``
     - ground
     - Ground and substrate.

The DC levels of the pins come from the ``dcop`` bench at the four corners (``make notes``) and at the crossings of the ranges (``make crossings``), on the schematic.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Condition
     - Value
     - Note
   * - Supply ``vdd``
     - 3.0 to 3.6 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Reference current into ``iref``
     - 100 uA
     - The source needs 0.4 V of compliance below ``vdd`` at 3.0 V.
   * - Source impedance
     - 75 ohm
     - Stable for 50 to 100 ohm.
   * - Board coupling capacitor at ``in``
     - 1 nF
     - 3.3 ohm at 48 MHz.
   * - Load on ``outp`` and ``outn``
     - 0.25 pF per side, 2 kohm differential
     - The input of the mixer's switch pair. See the application notes for other loads.
   * - Supply and ground
     - ``vdd`` and ``vss`` without series inductance
     - Inductance in ``vss`` lies in the input's return path and costs gain and noise figure, so join ``vss`` to the source's ground with low inductance (several bond wires or a down-bond).

Electrical characteristics
--------------------------

The table holds every binding row of the specification at the four corners: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C), with wcs passives at the slow corners and bcs at fast_cold. Each figure comes from ``signoff run signoff/elbal.toml`` (the run of ``make test``) on the netlist that Magic extracts from the drawn core, with the source and load of the operating conditions. Min and Max are the least and greatest values over the corners, and over the 30 mismatch samples of each corner for the balance rows. Typ is the value at tt, or the median of the tt samples. ``doc/results.py`` writes this table and the README's from the same run.

.. include:: results.rst

The model gain error is the difference at 500 MHz between the gain of the Verilog-A model, fitted at that corner from the schematic leaves and the wiring of the extracted core, and that of the extracted transistors.

Gain-step bypass
----------------

For strong cable channels, ``byp`` high lowers the gain by a fixed step while the input stays matched and the outputs stay balanced. Steering devices beside the cascodes take most of each path's signal current at the cascode sources and return it to ``vdd``, so only a fixed share reaches the loads. The share is a ratio of identical devices on each side (MAS beside MA, MBS beside MB and MBLD), so the step is the same on both paths, and it holds within 0.5 dB from 48 to 860 MHz at every corner. Nothing is added at ``in``.

The table gives both modes from the same sign-off runs (``signoff run signoff/elbal.toml`` and ``signoff run signoff/elbal_bypass.toml`` in ``make test``, extracted core), as the typical value at tt and the worst over the four corners and the mismatch samples:

.. include:: results_modes.rst

The rows of the bypass, which are the project's own and not in the specification:

.. include:: results_bypass.rst

.. figure:: elbal_step.png

   Gain step (normal minus bypass) against frequency at the four corners, with the normal and bypass gains (extracted core, sign-off run of ``signoff/elbal_bypass.toml``).

.. figure:: elbal_p1db_bypass.png

   Compression at 500 MHz in the bypass at the four corners, with each output's own compression below (extracted core, sign-off run).

Using the bypass in a gain control
  Treat the bypass as the first step of the tuner's gain range. Set ``byp`` high when the wanted channel or the total power of the cable channels at the antenna approaches the normal mode's compression point (about -4 dBm at 500 MHz at the worst corner), and give the step back after the mixer. The noise figure in the bypass is 12 to 14 dB, which a strong channel affords. After either edge of ``byp`` (1 ns edges through 100 ohm) both outputs are within 0.25 dB of their new amplitude after 1 us. The DC level of ``in`` differs by 8 mV at most between the two modes (``modeswitch`` of the bypass sign-off run, extracted). Each edge still kicks ``in``, and the antenna port behind the board capacitor, by far more than that until the cascode bias nets recover, because the steering gates take their charge from those nets. Change the mode outside a symbol the demodulator is using. The outputs' DC level rises by 0.6 to 0.8 V in the bypass, alike on both sides (``dcop`` on the schematic), so a DC-coupled mixer must tolerate both levels.

What the bypass does not do
  The pin carries half the source voltage in both modes, because the input stays matched, so MCG, MCS, MF and the sink see the same swing whatever the mode. The bypass therefore protects the outputs and the mixer, not the input devices. Its compression point meets +5 dBm only in the differential sense of the specification's definition: at that level the CG output is 12 to 16 dB down and the CS output about 5 dB up, so the outputs are far from balanced. The CG output alone compresses at much lower levels, as it does in the normal mode, because MCG cuts off on the positive peaks of the pin. IIP3 in the bypass is lower than in the normal mode (linearity, below). The bypass also costs the normal mode 0.28 dB of noise figure at tt, 0.44 dB of gain at slow_hot and 0.08 pF at ``in``, through the junctions of the off steering devices (extracted, design notes).

Linearity
---------

Two-tone intermodulation is recorded with the model at every corner by ``make records``, with two tones 1 MHz apart at seven frequencies across the band and one pair at 300 and 500 MHz, each tone at -25 dBm available from the 75 ohm source. The products are taken on the differential output. With tones 1 MHz apart, the sum product falls at twice the tone frequency and the difference product at 1 MHz, and with the pair at 300 and 500 MHz both fall in the band (800 and 200 MHz). The whole table is ``doc/records.csv``.

.. list-table:: Model, tones at 300 and 500 MHz
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IIP2 at 800 MHz (dBm)
     - IIP2 at 200 MHz (dBm)
   * - tt
     - 8.5
     - 9.6
     - 7.6
   * - slow_hot
     - 9.5
     - 11.2
     - 8.8
   * - slow_cold
     - 7.6
     - 8.2
     - 6.2
   * - fast_cold
     - 7.3
     - 7.7
     - 6.0

The model holds no nonlinearity of the cascodes, which set IIP3 in the normal mode, so its IIP3 can read higher than the transistors'. At slow_hot it does. The extracted transistors' product at 700 MHz gives a much lower IIP3 there than the table.

With tones 1 MHz apart, the model's IIP3 lies between 4.3 dBm (fast_cold, 500 MHz) and 5.4 dBm (tt) where it could be taken, and its IIP2 from the difference product between 1.3 and 4.2 dBm. At 19 of the 35 points of the records one or both third-order sidebands of a 1 MHz pair fall below the records' floor, at slow_hot and slow_cold below 500 MHz in both, so no IIP3 is given there and the records list those points as failed. The two sidebands are far from equal, as the review of the drawn core found for the transistors. Three two-tone runs of the extracted transistors check the model. With the tones at 300 and 500 MHz at tt the transistors give 9.3 dBm of IIP3, and at 860 MHz at fast_cold 6.8 dBm, so the model reads 0.8 and 2.4 dB low in those two checks. At 500 MHz at tt both third-order sidebands of the transistors fall below the floor. The model's IIP2 agrees with the transistors' within 1.7 dB at every check.

In the bypass the input linearity does not rise with the step. Two tones at 499.5 and 500.5 MHz, -10 dBm each, give IIP3 of +3.9 dBm on the extracted core at tt (``twotone`` of ``signoff/elbal_bypass.toml``, run by hand), while the normal mode gives +9.0 dBm on the schematic at tt with tones at 500 and 510 MHz (design notes, gain-step bypass), because the pin carries the same swing in both modes and the cascodes no longer cancel part of the input devices' products. The records above hold the normal mode only, and they were made on the core before the bypass was drawn and were not rerun with it.

The in-band IIP2 is set by MCS. The second-order currents that the two paths make at their own outputs are nearly equal and appear in common mode, and what remains in the differential output is the second-order current of MCS, which the noise cancelling does not remove. With MCS replaced by a linear transconductance of the same gain, IIP2 at 200 MHz read about +26 dBm instead of +8 dBm in the review of the drawn core (transistors, extracted, tt). IIP2 rises as MCS runs at a higher overdrive, because a square-law device's second-order current falls against its transconductance as its overdrive rises. A narrower MCS at the same current therefore raises IIP2 and lowers the input capacitance, at the cost of gain and noise. The input-node attempts of the design notes show this on the schematic: +7.65 dBm for the reference, +7.89 dBm for the built core and +8.31 dBm for the narrowest MCS (``twotone`` at tt, tones at 300 and 500 MHz, product at 200 MHz). With the tones at 300 and 500 MHz at tt, the extracted core gives IIP2 of +7.97 dBm at 200 MHz and +9.38 dBm at 800 MHz (``twotone``, run by hand with ``signoff sim``).

Typical curves
--------------

.. figure:: elbal_ac.png

   Differential gain, S11 and noise figure against frequency at the four corners (extracted core, sign-off run).

.. figure:: elbal_balance.png

   Gain and phase balance at 860 MHz over the 30 mismatch samples of each corner (extracted core, sign-off run).

.. figure:: elbal_p1db.png

   Compression at 500 MHz at the four corners (extracted core, sign-off run).

.. figure:: elbal_linearity.png

   IIP3 and IIP2 against frequency at the four corners (model, ``make records``), with the check of the transistors at 500 MHz.

.. figure:: elbal_powerup.png

   Power-up at tt with the supply ramping from 0 V (extracted core, sign-off run).

Layout
------

.. figure:: elbal_layout.png

   The drawn core, 347.2 x 491.8 um (170,774 um2, ``elbal.area_um2`` of ``signoff run signoff/elbal_layout.toml``).

The core has its ports labelled on metal at the top cell: ``in``, ``outp``, ``outn``, ``iref``, ``byp``, ``vdd`` and ``vss``. ``make layout`` also writes its LEF abstract (``build/lef/elbal.lef``), CLASS BLOCK with each port as a pin on its own metal and obstruction over the rest, which ``signoff run signoff/elbal_layout.toml`` checks. One ptap ring on ``vss`` surrounds it. The bias decoupling capacitors are inside the core, so no external decoupling is needed beyond that of the supply, with ``vdd`` and ``vss`` connected as the operating conditions give.

Application notes
-----------------

AC coupling
  ``in`` sets its own DC level through the bias of MCG, at 0.76 to 0.99 V over the corners and crossings, so the antenna must be AC-coupled. A 1 nF capacitor adds 3.3 ohm in series at 48 MHz, which S11 and the noise figure at the band's low edge include. A smaller capacitor raises the noise figure and S11 at 48 MHz. The coupling capacitor charges through the source and the input resistance (1 nF and about 150 ohm) in about 150 ns, and with the supply ramped from 0 V in 100 ns, the power-up bench of the sign-off run finds ``in`` and the three load currents settled over the 200 ns before 3 us at every corner.

Mixer load and gain
  The differential gain is set by the transconductance of the two paths into the load resistors in parallel with half the differential load, and the output pole by the capacitance at each output. The figures of this datasheet assume 0.25 pF per side and 2 kohm differential. The model fitted at tt gives these gains for other loads, on the same source:

  .. list-table::
     :header-rows: 1

     * - Differential load
       - Capacitance per side
       - Gain at 48 MHz
       - Gain at 860 MHz
     * - 1 kohm
       - 0.25 pF
       - 17.0 dB
       - 15.8 dB
     * - 2 kohm
       - 0.25 pF
       - 19.4 dB
       - 17.6 dB
     * - 4 kohm
       - 0.25 pF
       - 20.8 dB
       - 18.6 dB
     * - none
       - 0.25 pF
       - 22.6 dB
       - 19.6 dB
     * - 2 kohm
       - 0.5 pF
       - 19.4 dB
       - 15.8 dB

  These come from the tt card of the model that ``make records`` fits (``build/records/tt``), run by hand with the load changed. They are model figures and were not checked on the transistors. A heavier capacitive load costs gain at the top of the band, and the balance between the outputs holds only while both sides see the same load.

Stability for 50 to 100 ohm sources
  The feedback through MF is positive, and its loop gain grows with the source impedance. The sign-off run drives the input with a short pulse through 50, 75 and 100 ohm at every corner and compares the late ring-down with the early response. The largest ratio is 0.0031 against the limit of 0.1 (extracted core), so the loop is well damped for every source in that range. The ``loop`` bench opens MF's loop and that of CN2 together and finds a return ratio of 0.13 at most from 10 MHz to 20 GHz. Sources above 100 ohm were not simulated.

Input pad and bond wire
  A tuner chip puts a bond pad and ESD diodes at the antenna pin. ``elbal_pad`` is such a pad, drawn as a cell of its own: 84 x 84 um of TopMetal2 under an 80 um passivation opening, two dantenna from ``vss`` to ``in`` and two dpantenna from ``in`` to ``vdd``, each 1.26 x 27.78 um as in the kit's I/O diode cells, in guard rings. It adds 131 to 133 fF at ``in`` at 860 MHz over the corners (``padcap`` bench of ``signoff run signoff/elbal_pad.toml``, extracted). The ``pad`` bench of the sign-off run puts the board capacitor, a bond wire of 1 nH (3 nH where the table says so), the extracted pad and the extracted core in series behind the 75 ohm source. S11 and the noise figure are taken on the board side of the bond wire. The bond wire tunes out part of the input capacitance, so S11 behind the pad is no worse than at the core's own pin. The real part of the input admittance stays positive up to 20 GHz with 1 and 3 nH, so no package resonance can meet a negative resistance. These rows are the project's own and are not in the specification:

  .. include:: results_own.rst


Using the model
---------------

``model/elbal.va`` is a Verilog-A model of the whole LNA in the normal mode, with the same pins except ``byp``. It holds neither the bypass nor the junctions of the off steering devices. It carries the input admittance, the gain of both paths with their poles, the gate bounce of the bias nets, the noise of each device as a current, and the second- and third-order terms of MCG, MCS and MF. The ``model`` bench of ``signoff/elbal.toml`` fits it from the five leaf cells at one corner and writes the card:

::

   make model                                           # build/model/elbal.osdi
   signoff sim signoff/elbal.toml model --corner tt     # fit at tt
   # card: build/signoff/elbal.sim.model/spec/model/tt/elbal_model.spice

In your netlist, load the compiled model before the circuit is read and instance it with the card::

   .include elbal_model.spice
   nlna in outp outn iref vdd vss elbal_model
   .control
   pre_osdi build/model/elbal.osdi
   ...
   .endc

Feed ``iref`` with 100 uA and ``vdd`` with the supply of the corner that the card was fitted at. The model holds its bias at that corner. It does not follow a change of supply, temperature or reference current, so fit a card for each corner you need. The polynomial terms are fitted over +-50 mV at ``in``, which the source reaches at about -18 dBm available power. Above that the model's compression is not that of the transistors, so use it for weak nonlinearity only, and use the transistors for compression and blocking. The noise densities are white, so the model carries no flicker noise. Against the extracted transistors (``model`` bench of the sign-off run), the model's gain is within 0.09 dB at 500 MHz and within 0.1 dB at the band edges at every corner, and its noise figure at 500 MHz reads about 0.3 dB high. Its S11 at 860 MHz reads 0.25 to 0.45 dB worse than the transistors' and its phase error differs by up to 0.9 degrees. In the two checks of the records where both could be taken, at tt and at fast_cold, its IIP3 is 0.8 and 2.4 dB lower than the transistors'. The model holds no nonlinearity of the cascodes, which set IIP3 in the normal mode, so its IIP3 can read higher than the transistors'. At slow_hot it does. The extracted transistors' product at 700 MHz gives a much lower IIP3 there than the table under Linearity.
