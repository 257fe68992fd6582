Elbal wideband balun LNA
========================

Elbal is a low-noise amplifier for the terrestrial and cable tuner of a digital television receiver. It takes the single-ended 75 ohm antenna signal from 48 to 860 MHz and gives a balanced differential output that drives the switch pair of a voltage-mode passive mixer. The channel noise of its input device is cancelled at the output, so a common-gate device can match the input without an inductor. It is built in IHP SG13G2 with sg13_hv MOS, runs from 3.0 to 3.6 V over -40 to 85 C, and needs no trim.

Features
--------

- Single-ended 75 ohm input, balanced differential output, 48 to 860 MHz
- Noise cancelling: common-gate input stage, common-source stage on the same input
- No inductor, core area 0.153 mm2 (347 x 442 um) with bias and decoupling
- Differential gain 16.6 dB or more into the mixer load, noise figure 4.8 dB or less, S11 -8.9 dB or less at every corner
- Gain imbalance under 0.72 dB and phase error under 3.2 degrees at 860 MHz with mismatch
- Input 1 dB compression point -3.9 dBm or more at 500 MHz
- 21 mW from 3.3 V, including the 100 uA reference
- Stable for any source from 50 to 100 ohm
- IIP3 above 5 dBm across the band in the model, which reads low against the transistors at each check
- Verilog-A model fitted per corner, for system simulation

The figures of this list come from the sign-off run on the extracted core, in the table below, and the IIP3 from the records of the model.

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

The common-gate device MCG sets the input conductance and drives ``outp`` through the cascode MA. The common-source device MCS senses the same input through CIN and drives ``outn`` through MB. The channel noise of MCG reaches both outputs in phase and cancels in the differential output, while the signal arrives in antiphase and adds. MCS carries twice the current of MCG, and the bleeding device MBLD takes half of it into its own resistor RBLD, so both loads carry 1.9 mA and RLp, RLn and RBLD are identical. The source follower MF, driven from ``outp`` through CF, feeds part of the output back to the input and lowers the input conductance, so MCG can run at a higher transconductance than 1/75 ohm. MFd and CFd give ``outn`` the same load. CN2, from the source of MA back to ``in``, cancels part of the input capacitance, because that node follows ``in`` with a gain of about 1.7, and with CPHASE it sets the phase of ``outp`` against ``outn``. A bias block derives every gate voltage from the reference current through replicas of the signal devices.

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
     - Non-inverting output, DC level about ``vdd`` - 0.9 V.
   * - ``outn``
     - output
     - Inverting output, DC level about ``vdd`` - 0.9 V.
   * - ``iref``
     - input
     - Reference current, 100 uA into the pin. The pin sits at 2.2 to 2.6 V.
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

Electrical characteristics
--------------------------

The table holds every binding row of the specification at the four corners: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C), with wcs passives at the slow corners and bcs at fast_cold. Each figure comes from ``signoff run signoff/elbal.toml`` (the run of ``make test``) on the netlist that Magic extracts from the drawn core, with the source and load of the operating conditions. Min and Max are the least and greatest values over the corners, and over the 30 mismatch samples of each corner for the balance rows. Typ is the value at tt, or the median of the tt samples. ``doc/results.py`` writes this table and the README's from the same run.

.. include:: results.rst

The model gain error is the difference at 500 MHz between the gain of the Verilog-A model, fitted at that corner from the schematic leaves and the wiring of the extracted core, and that of the extracted transistors.

Linearity
---------

Two-tone intermodulation is recorded with the model at every corner by ``make records``, with two tones 1 MHz apart at seven frequencies across the band and one pair at 300 and 500 MHz, each tone at -25 dBm available from the 75 ohm source. The products are taken on the differential output. With tones 1 MHz apart, the sum product falls at twice the tone frequency and the difference product at 1 MHz, and with the pair at 300 and 500 MHz both fall in the band (800 and 200 MHz). The whole table is ``doc/records.csv``.

.. list-table:: Model at 500 MHz, tones 1 MHz apart
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IIP2, sum (dBm)
     - IIP2, difference (dBm)
   * - tt
     - 6.5
     - 9.5
     - 5.9
   * - slow_hot
     - 7.0
     - 10.8
     - 6.1
   * - slow_cold
     - 5.7
     - 8.2
     - 4.3
   * - fast_cold
     - 5.8
     - 7.7
     - 5.2

Across the band the model's IIP3 lies between 5.3 dBm (slow_cold, 860 MHz) and 7.6 dBm (slow_hot, 100 MHz). Three two-tone runs of the extracted transistors check the model (``make records``). They give 7.7 dBm of IIP3 at 500 MHz at tt, 7.2 dBm at 860 MHz at fast_cold and 9.6 dBm with the pair at 300 and 500 MHz at tt, so the model reads 1.2 to 2.9 dB low in IIP3 and about 0.8 dB low in IIP2, and its figures are conservative at these checks. The in-band IIP2 is set by MCS. The second-order currents that the two paths make at their own outputs are nearly equal and appear in common mode, and what remains in the differential output is the second-order current of MCS, which the noise cancelling does not remove. With MCS replaced by a linear transconductance of the same gain, IIP2 at 200 MHz would read about +26 dBm instead of +8 dBm. A wider MCS at a lower overdrive would raise IIP2, at the cost of input capacitance. With the tones at 300 and 500 MHz at tt, the extracted core gives IIP2 of +7.97 dBm at 200 MHz and +9.38 dBm at 800 MHz (``twotone``, run by hand with ``signoff sim``).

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

   The drawn core, 347.2 x 441.5 um (AREA_CORE um2, ``elbal.area_um2`` of ``signoff run signoff/elbal_layout.toml``).

The core has its ports labelled on metal at the top cell: ``in``, ``outp``, ``outn``, ``iref``, ``vdd`` and ``vss``. One ptap ring on ``vss`` surrounds it. The bias decoupling capacitors are inside the core, so no external decoupling is needed beyond that of the supply.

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
       - 16.7 dB
       - 15.7 dB
     * - 2 kohm
       - 0.25 pF
       - 19.0 dB
       - 17.5 dB
     * - 4 kohm
       - 0.25 pF
       - 20.4 dB
       - 18.5 dB
     * - none
       - 0.25 pF
       - 22.1 dB
       - 19.5 dB
     * - 2 kohm
       - 0.5 pF
       - 19.0 dB
       - 15.8 dB

  These come from the tt card of the model bench (``signoff sim signoff/elbal.toml model --corner tt``), run by hand with the load changed. They are model figures and were not checked on the transistors. A heavier capacitive load costs gain at the top of the band, and the balance between the outputs holds only while both sides see the same load.

Stability for 50 to 100 ohm sources
  The feedback through MF is positive, and its loop gain grows with the source impedance. The sign-off run drives the input with a short pulse through 50, 75 and 100 ohm at every corner and compares the late ring-down with the early response. The largest ratio is RING_MAX against the limit of 0.1 (extracted core), so the loop is well damped for every source in that range. The ``loop`` bench opens MF's loop and that of CN2 together and finds a return ratio of LOOP_MAX at most from 10 MHz to 20 GHz. Sources above 100 ohm were not simulated.

Input pad and bond wire
  A tuner chip puts a bond pad and ESD diodes at the antenna pin. ``elbal_pad`` is such a pad, drawn as a cell of its own: 84 x 84 um of TopMetal2 under an 80 um passivation opening, two dantenna from ``vss`` to ``in`` and two dpantenna from ``in`` to ``vdd``, each 1.26 x 27.78 um as in the kit's I/O diode cells, in guard rings. It adds 131 to 133 fF at ``in`` at 860 MHz over the corners (``padcap`` bench of ``signoff run signoff/elbal_pad.toml``, extracted). The ``pad`` bench of the sign-off run puts the board capacitor, a bond wire of 1 nH (3 nH where the table says so), the extracted pad and the extracted core in series behind the 75 ohm source. S11 and the noise figure are taken on the board side of the bond wire. The bond wire tunes out part of the input capacitance, so S11 behind the pad is no worse than at the core's own pin. The real part of the input admittance stays positive up to 20 GHz with 1 and 3 nH, so no package resonance can meet a negative resistance. These rows are the project's own and are not in the specification:

  .. include:: results_own.rst


Using the model
---------------

``model/elbal.va`` is a Verilog-A model of the whole LNA with the same pins. It carries the input admittance, the gain of both paths with their poles, the gate bounce of the bias nets, the noise of each device as a current, and the second- and third-order terms of MCG, MCS and MF. The ``model`` bench of ``signoff/elbal.toml`` fits it from the five leaf cells at one corner and writes the card:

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

Feed ``iref`` with 100 uA and ``vdd`` with the supply of the corner that the card was fitted at. The model holds its bias at that corner. It does not follow a change of supply, temperature or reference current, so fit a card for each corner you need. The polynomial terms are fitted over +-50 mV at ``in``, which the source reaches at about -18 dBm available power. Above that the model's compression is not that of the transistors, so use it for weak nonlinearity only, and use the transistors for compression and blocking. The noise densities are white, so the model carries no flicker noise. Against the extracted transistors (``model`` bench of the sign-off run), the model's gain is within MODEL_ERR dB at 500 MHz and within 0.1 dB at the band edges at every corner, and its noise figure at 500 MHz reads about 0.3 dB high. Its S11 at 860 MHz reads 0.25 to 0.45 dB worse than the transistors' and its phase error differs by up to 0.9 degrees. Its IIP3 is 1.2 to 2.9 dB lower than the transistors' in the three checks of the records.
