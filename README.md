# Elbal

Elbal is a wideband noise-cancelling balun LNA for the terrestrial and cable tuner of a digital television receiver. It takes a single-ended 75 ohm antenna input, AC-coupled on the board, and gives a balanced differential output from 48 to 860 MHz into the switch pair of a passive mixer. It has no inductor. It is built in IHP SG13G2 with sg13_hv MOS on a 3.0 to 3.6 V supply, over -40 to 85 C, and it is untrimmed. The core is drawn in Magic and measures 347 x 492 um. A second mode, the gain-step bypass selected by the pin `byp`, lowers the gain by about 13 dB for strong cable channels. A bond pad with ESD diodes, drawn as a cell of its own, can be placed in front of `in`.

A common-gate device (MCG) matches the input and drives `outp`. A common-source stage (MCS) senses the same input through CIN and drives `outn`, so the channel noise of MCG appears in common mode at the outputs and cancels. MCS carries twice the current of MCG. Half of it leaves through the bleeding transistor MBLD into its own resistor RBLD, so both output branches carry 1.9 mA and the loads RLp and RLn are equal rppd resistors. The positive-feedback source follower MF, driven from `outp` through CF, lowers the input conductance, so MCG can run at a higher transconductance than 1/75 ohm. A dummy MFd copies the gate load of MF onto `outn`. The capacitor CN2 from `dcg`, the source of the cascode MA, back to `in` cancels part of the input capacitance, because `dcg` follows `in` with a gain of about 1.7. It also sets the time constant at `dcg`, together with the small CPHASE, so that both outputs keep the same phase.

The bias block derives every gate voltage from the 100 uA reference through replicas of the signal devices. A copy of one sink finger feeds the PMOS mirror, so the mirror follows the sink current. The mirror feeds a replica of MCG (which sets `vg_cg` and so the level of `in`), a replica of MF, and a stacked replica of MB over MCS, which sets both `vg_cs` and the cascode gate `vb_casn` of MB and MBLD. MCS then sees its replica's gate, drain and bulk voltages, so the two branch currents agree within 1% at every corner.

```
 vdd ──┬────────────────┬────────────────┬───────────────┐
      RLp              RLn             RBLD              │
       │ outp ─CF─┐     │ outn ─CFd─MFd  │ dbld          │
      MA          │    MB               MBLD           MF drain
       │ dcg      │     │ x ─────────────┘               │
      MCG  CPHASE │    MCS ── gate: in via CIN, vg_cs via RCS
       │          │     │                                │
 in ───┼──────────┼─────┼──────────────────────────── MF source
     MSINK        │    vss     MA gate: vb_cas, MB and MBLD gates: vb_casn
     RSINK        └── MF gate (bias vg_f via RF)   MCG gate: vg_cg
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `in` | input | antenna input, 75 ohm, AC-coupled on the board, DC level 0.76 to 0.99 V over the corners and crossings (`make notes`, `make crossings`, schematic) |
| `outp`, `outn` | output | differential output into the mixer's switch pair (0.25 pF per side, 2 kohm differential) |
| `iref` | input | 100 uA reference current into the bias block; the pin sits at 2.2 to 2.6 V over the corners and crossings (`make notes`, `make crossings`, schematic), so the source needs 0.4 V below `vdd` at 3.0 V |
| `byp` | input | mode, CMOS level: 0 V for the normal mode, `vdd` for the gain-step bypass; a weak pull-down selects the normal mode when the pin is open |
| `vdd` | supply | 3.0 to 3.6 V |
| `vss` | supply | ground and substrate |

## Results

The table comes from `signoff run signoff/elbal.toml` (the run of `make test`), which simulates the netlist that Magic extracts from the drawn core, with its wiring capacitance and junction areas and the kit's models. Min and Max are the least and greatest values over the four corners of the locked limits: tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -40 C) and fast_cold (ff, 3.6 V, -40 C), with 30 mismatch samples at each corner for the balance rows. Typ is the value at tt, or the median of the tt samples. `doc/results.py` writes this table and the one in the datasheet (`doc/datasheet.rst`) from the same run.

<!-- results: written by doc/results.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Differential voltage gain | least from 48 to 860 MHz | 16.17 | 17.37 | 18.59 | dB | 13 dB min |
| Transient gain at 500 MHz | after power-up, -40 dBm tone, weaker output doubled | 17.59 | 18.25 | 19.76 | dB | 13 dB min |
| Noise figure | largest from 48 to 860 MHz, source at 290 K | 3.48 | 4.37 | 5.10 | dB | 5.5 dB max |
| S11 against 75 ohm | largest from 48 to 860 MHz | -9.69 | -9.69 | -9.33 | dB | -8 dB max |
| Gain imbalance | 860 MHz, 30 mismatch samples a corner | 0.01 | 0.21 | 0.71 | dB | 1 dB max |
| Phase error from 180 degrees | 860 MHz, 30 mismatch samples a corner | 0.67 | 1.20 | 2.25 | deg | 5 deg max |
| Input 1 dB compression point | 500 MHz, available source power | -4.6 | -3.4 | -2.6 | dBm | -22 dBm min |
| Supply power | tt only, reference current included |  | 20.94 |  | mW | 24 mW max |
| Ring ratio after an input pulse | source 50, 75 and 100 ohm | 0.0028 | 0.0030 | 0.0033 |  | 0.1 max |
| Model gain error | 500 MHz, model against the transistors | 0.00 | 0.04 | 0.09 | dB | 0.5 dB max |
<!-- end of results -->

The stretch rows are missed: the noise figure at tt is above 4 dB, and S11 at the worst corner above -10 dB (`signoff/pending`, with three recorded attempts in the design notes). Schematic figures of the same benches are in the design notes.

The same run holds the rows of the project's own, which are not in the locked limits: the core behind the drawn pad, its ESD diodes and a bond wire (bench `pad`), and the return ratio of the two positive loops at `in` (bench `loop`).

<!-- own rows: written by doc/results.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| S11 behind the pad | 1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz | -9.85 | -9.85 | -9.42 | dB | -8 dB max |
| Noise figure behind the pad | 1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz | 3.52 | 4.41 | 5.15 | dB | 5.5 dB max |
| Least real part of Yin | bond wire, pad and core, 10 MHz to 20 GHz, 1 and 3 nH | 0.0046 | 0.0260 | 0.0505 | mS | 0 mS min |
| Ring ratio behind the pad | 1 and 3 nH, source 50, 75 and 100 ohm | 0.0028 | 0.0030 | 0.0033 |  | 0.1 max |
| Return ratio of the MF and CN2 loops | largest from 10 MHz to 20 GHz, source 50, 75 and 100 ohm | 0.123 | 0.138 | 0.152 |  | 0.5 max |
<!-- end of own rows -->

![Gain, S11 and noise figure at the four corners](doc/elbal_ac.png)

![Gain and phase balance at 860 MHz over the mismatch samples](doc/elbal_balance.png)

![Compression at 500 MHz at the four corners](doc/elbal_p1db.png)

![IIP3 and IIP2 of the model against frequency](doc/elbal_linearity.png)

![Power-up at the typical corner](doc/elbal_powerup.png)

`make plots` (`doc/plots.py`) draws these from the data of the sign-off run, on the extracted layout, except the linearity plot, which is drawn from the model's records in `doc/records.csv`.

## Gain-step bypass

With `byp` high, steering devices beside the cascodes take most of each path's signal current at the cascode sources and return it to `vdd`. MAS (14 units of 32 um, MA's fingers and length) shares its source with MA at `dcg`, and MBS (15 copies of MB's device) shares `x` with MB and MBLD. In the bypass their gates sit on the cascodes' own bias nets, through PMOS passes of 400 and 1000 um, so `outp` receives 128 / (128 + 448) of MCG's current and `outn` 100 / (100 + 100 + 750) of MCS's, half of the CG side's share, and both paths are stepped by the same ratio of identical devices. A 0.45 pF capacitor (CD) is switched onto `dcg` in the bypass alone, because steering lowers the impedance of `dcg` more than that of `x`. In the normal mode NMOS pull-downs hold the steering gates at `vss`. The driver (`elbal_drv`) is two hv inverters from `byp`. Nothing is added at `in` and no switch sits in the signal path. The leaves are `xschem/elbal_steer.sch` and `xschem/elbal_drv.sch`, drawn in `layout/elbal_steer.tcl` (a band across the axis between the input devices and the cascodes) and `layout/elbal_drv.tcl`.

The structure follows from what limits the linearity. In both modes the pin carries half the source voltage, because the input stays matched, so MCG, MCS, MF and the sink see the same swing whatever the mode. Taken apart on the schematic, the cascode stage sets IIP3 in the normal mode (+6.1 dBm with every other part linear, against +9.0 dBm for the whole circuit), and MCG's cut-off on the positive peaks sets the CG half's compression. MCS must stay whole at its gate, because CIN would otherwise load the pin. So the step was put at the cascode sources, where it lowers the swing of `dcg`, `x` and both outputs and keeps the output pole of the normal mode, and the step stays within 0.5 dB over the band at every corner. A switched shunt at the outputs, tried as an alternative, added almost no noise but let `x` collapse at large signals and made the step follow the output pole. The design notes (gain-step bypass) give the analysis and the attempts.

A tuner's gain control uses the bypass as the first step of its gain range. When the wanted channel or the sum of the cable channels at the antenna comes near the LNA's compression point, the control sets `byp` high and gives the 13 dB back after the mixer. The noise figure then rises to 12 to 14 dB, which a strong channel can afford. The outputs settle within 0.25 dB of their new amplitude 1 us after either edge of `byp`. The DC level of `in` differs by 8 mV at most between the two modes (`modeswitch` of the bypass sign-off run, extracted). Each edge still kicks `in`, and the antenna port behind the board capacitor, by far more than that until the cascode bias nets recover, because the steering gates take their charge from those nets. Change the mode between measurements of the demodulator rather than during a symbol, and note that the outputs' DC level rises by 0.6 to 0.8 V in the bypass (to about 0.2 V under `vdd`), alike on both sides, so a DC-coupled mixer must tolerate it.

The tables come from `signoff run signoff/elbal_bypass.toml` (the run of `make test`), which drives `byp` high at the four corners of the locked limits on the extracted core and includes neither the locked limits nor `signoff/elbal.toml`. The rows are the project's own.

<!-- bypass rows: written by doc/results.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Gain step at 48 MHz | normal minus bypass | 12.98 | 13.17 | 13.20 | dB | 12 to 15 dB |
| Gain step at 500 MHz | normal minus bypass | 12.77 | 13.03 | 13.10 | dB | 12 to 15 dB |
| Gain step at 860 MHz | normal minus bypass | 12.56 | 12.90 | 13.03 | dB | 12 to 15 dB |
| Spread of the gain step | largest minus least of the three | 0.17 | 0.27 | 0.43 | dB | 1.5 dB max |
| S11 against 75 ohm | largest from 48 to 860 MHz | -9.97 | -9.95 | -9.55 | dB | -8 dB max |
| Noise figure | largest from 48 to 860 MHz, source at 290 K | 11.72 | 13.18 | 14.17 | dB | 21 dB max |
| Gain imbalance | 860 MHz, 30 mismatch samples a corner | 0.00 | 0.36 | 0.66 | dB | 1 dB max |
| Phase error from 180 degrees | 860 MHz, 30 mismatch samples a corner | 0.00 | 0.54 | 2.33 | deg | 5 deg max |
| Input 1 dB compression point | 500 MHz, levels held five time constants | 5.2 | 6.1 | 7.1 | dBm | 5 dBm min |
| Change of the DC level of in | between the two modes | 3.97 | 4.91 | 7.69 | mV | 10 mV max |
| Settling after each edge of byp | outputs 1 us after the edge against their new amplitude | 0.09 | 0.15 | 0.23 | dB | 0.5 dB max |
| Return to the normal mode | outputs at the end against their first amplitude | 0.002 | 0.011 | 0.048 | dB | 0.5 dB max |
| Supply power | every corner, reference current included | 19.49 | 21.60 | 23.51 | mW | 24 mW max |
<!-- end of bypass rows -->

Both modes side by side, from the same two runs (worst over the corners and mismatch samples):

<!-- both modes: written by doc/results.py, do not edit by hand -->
| Parameter | Normal typ | Normal worst | Bypass typ | Bypass worst | Unit |
|---|---|---|---|---|---|
| Noise figure, largest from 48 to 860 MHz | 4.37 | 5.10 | 13.18 | 14.17 | dB |
| S11, largest from 48 to 860 MHz | -9.69 | -9.33 | -9.95 | -9.55 | dB |
| Gain imbalance at 860 MHz, with mismatch | 0.21 | 0.71 | 0.36 | 0.66 | dB |
| Phase error at 860 MHz, with mismatch | 1.20 | 2.25 | 0.54 | 2.33 | deg |
| Input 1 dB compression point at 500 MHz | -3.39 | -4.58 | 6.11 | 5.16 | dBm |
<!-- end of both modes -->

The bypass meets +5 dBm of compression only in the differential sense of the specification's definition. At that level the CG output is 12 to 16 dB down and the CS output about 5 dB up (`p1db` prints each output's own compression), so the outputs are far from balanced, and the input linearity does not rise with the step: IIP3 in the bypass is lower than in the normal mode, because the input devices see the same swing and the cascodes no longer cancel part of their products. The IIP3 goal of +15 dBm stands in `signoff/pending`. The bypass protects the outputs and the mixer, not the input devices. It costs the normal mode 0.28 dB of noise figure at tt (against a budget of 0.1 dB, in `signoff/pending`), 0.44 dB of gain at slow_hot and 0.08 pF at `in`, through the junctions of the off steering devices on `dcg` and `x` (extracted, design notes).

![Gain step against frequency at the four corners](doc/elbal_step.png)

![Compression in the bypass at the four corners](doc/elbal_p1db_bypass.png)

## Model

`model/elbal.va` is a Verilog-A model of the whole LNA for system simulation, in the normal mode. It has the pins of the core except `byp`, and it carries the input admittance, the gain and poles of both paths, the bounce of the bias nets that capacitors alone decouple, the noise of each device as a current, and the second- and third-order terms of MCG, MCS and MF. The `model` bench (`model/extract.py`) fits it at each corner from the five leaves, each simulated on its own through the sign-off's models and netlist, adds the wiring capacitance of the extracted core, and compares its gain at 500 MHz with that of the extracted transistors. That difference is the row model_gain, taken with `byp` low. The model never reads a simulated result of the top level. It does not yet hold the bypass, nor the junctions of the off steering devices on `dcg` and `x`. `make records` runs two-tone IIP3 and IIP2 on the model across the band at every corner, with three two-tone runs of the extracted transistors as checks, and writes `doc/records.csv`. The datasheet says how to use the model and where it stops.

## Layout

![The drawn core](doc/elbal_layout.png)

`layout/elbal.tcl` and the block files beside it draw the whole core, bias included, with the kit's device generators, and `make layout` writes `build/gds/elbal.gds`. The core measures 347.2 x 491.8 um (170,774 um2, `elbal.area_um2` of `signoff run signoff/elbal_layout.toml`). The bias block fills the lower half, with the PMOS mirror as one common-centroid array of unit fingers. The two signal paths stand on either side of the axis between `outp` and `outn`. RLp, RBLD and RLn are one row of identical segments with a dummy at each end, MA, MB and MBLD are one interdigitated row, and CF with MF mirrors CFd with MFd. CPHASE and CN2 stand on the CG side, beside the `in` lead. The steering band of the bypass lies across the axis between the input devices and the cascode row, with MAS on the CG side, MBS on the CS side, CD under the `dcg` bus and the PMOS passes on the axis, where the bias risers pass, and the driver sits left of the `in` lead with `byp` labelled at the left edge. One ptap ring surrounds the core on `vss`.

`signoff/elbal_layout.toml` checks the drawn core alone: zero DRC errors in the kit's KLayout deck, an LVS match, and the gain row on the extracted netlist (16.17 dB at slow_hot against 13 dB). RLp, RLn and RBLD extract as the same 461.4 ohm, and the wiring on `outp` and `outn` is 44.4 and 37.1 fF (design notes). `make layout` also writes the core's LEF abstract, `build/lef/elbal.lef`, with each port as a pin on the metal of its label and obstruction over the rest, and this sign-off checks it against the layout.

`elbal_pad` is the input pad: 84 x 84 um of TopMetal2 under an 80 um passivation opening, with two dantenna from `vss` to `in` and two dpantenna from `in` to `vdd` at the sizes of the kit's I/O diode cells, each pair in its guard ring (`xschem/elbal_pad.sch`, `layout/elbal_pad.tcl`, `make pad`). It is not part of the core's layout. `signoff/elbal_pad.toml` checks it alone: zero DRC errors, an LVS match, and its capacitance at `in` at 860 MHz (bench `padcap`, 131 to 133 fF against 300 fF).

## From 90 nm at 2.2 V to SG13G2

The circuit follows "High Gain and Balanced Output Balun-LNA Employing Positive Feedback Technique for Tuner of Digital Televisions" (Rahimzadeh and Rezaei), which was designed with 90 nm core devices on 2.2 V. These are the changes, and their reasons:

- The devices are sg13_hv MOS, because the specification asks for a 3.0 to 3.6 V supply. Their thick oxide gives a much lower transconductance per width, so MCS is 544 um wide and MCG 221 um, and the input looks like 1.53 pF at 860 MHz on the schematic and 1.81 pF extracted (tt, `c_in_860_pf` of `sparam` in `make run SIM_ARGS=--schematic` and in the sign-off run), after CN2 has cancelled about 0.2 pF of it. The S11 stretch row is missed for this reason.
- The paper's 1 kohm loads at 4 mA cannot sit on its own supply, and its gain formula (section 3.3) is not dimensionally consistent. The loads are 461 ohm at 1.9 mA here, with a 0.89 V drop at tt (`dcop`, `make notes`, schematic), sized from the small-signal relations of the plan and the headroom at 3.0 V.
- N is 2 rather than 5, so MB and MBLD are identical devices and RLp, RLn and RBLD are identical resistors. The bleeding resistor RBLD of the paper (section 4) is kept, because it gives MBLD the same drain voltage as MB.
- The kit's MOS model puts a fixed gate resistance and a substrate network in every instance. MCS, MCG, the sink and the cascodes are therefore split into parallel instances (8, 3, 4 and 2).
- MF is 2.5 um, half the first cut's, because its current lags with the output pole and looks like capacitance at `in`.
- The phase of the two paths is matched by the load on the drain of MCG, CN2 (0.30 pF to `in`) and CPHASE (0.04 pF to `vss`), and a dummy MFd gives `outn` the gate load that MF puts on `outp`. The paper has neither.
- Every bias voltage comes from a replica of its signal device fed from `iref`. The paper gives no bias circuit.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout with its Python module in `$PYTHON_EXE`, OpenVAF, GNU make, Python 3, and the `signoff` command on the PATH. The make targets create a virtual environment in `build/venv` with the pinned Python packages of `requirements.txt` (and `doc/requirements.txt` for the plots), so the distribution's own Python is never changed. The post scripts of the benches run with `build/venv/bin/python3`. On a Debian machine `python3-venv` is needed, which `.ci/run` installs where it is missing.

```
make          # netlist the xschem leaves, draw the core and the pad, compile the model into build/
make run      # each bench of both modes at the typical corner on the extracted core, then their tables
make test     # measurement tests, then signoff run on each configuration in signoff/
```

`make run SIM_ARGS=--schematic` runs every corner on the schematic instead. `make notes` prints the operating point, the headroom and the noise shares by device for the design notes, and `make crossings` runs the shortest benches at the crossings of the specification's ranges (both on the schematic, outside CI). `make plots`, `build/venv/bin/python3 doc/results.py` and `make layout-png` redraw the pictures and the results tables from the last `make test`. `make records` writes the linearity records, and `make touchstone` writes one three-port Touchstone file (`in`, `outp`, `outn`, 75 ohm) of the extracted core per corner into `build/touchstone/`, both outside CI. `.ci/run` checks the tools and runs `make test` on a clean tree.

The leaves are xschem schematics in `xschem/`, and the top level `spice/elbal.spice` is SPICE. The layout is drawn by `layout/elbal.tcl`, which sources the shared drawing procedures in `layout/procs.tcl` and one file per leaf (`layout/elbal_cg.tcl`, `elbal_cs.tcl`, `elbal_fb.tcl`, `elbal_casc.tcl` and `elbal_bias.tcl`), then places the blocks and draws the wiring between them, the substrate ring and the port labels. A new block gets a file of its own, which you source from `layout/elbal.tcl` and add to `LAYOUT_SCRIPTS` in `mk/layout.mk`. The benches are plain ngspice decks in `benches/`, and the Python in `measure/` turns their output into figures.

| Bench | Analysis | Figures |
|---|---|---|
| `tran` | supply ramp in 100 ns, a -40 dBm tone at 500 MHz from 3 us, no figure unless `in` and the drops across the three loads have settled | gain_db, power_mw, irln_over_irlp |
| `sparam` | AC, 10 MHz to 3 GHz | gain_min_db, s11_max_db |
| `noise` | .noise, source at 290 K, load noiseless | nf_max_db |
| `balance` | AC at 860 MHz, with mismatch | gain_imb_db, phase_err_deg |
| `p1db` | command: 60 ns transients at 500 MHz from -40 dBm upwards, each from the operating point, until one is compressed by 1 dB, then a staircase from the operating point with two levels 2 dB apart near that point (more runs if they miss it), each held for 1.65 us (five time constants of the board capacitor) and measured in its last two 40 ns windows, on a netlist whose parallel MOS fingers are merged. No figure unless the mean of `in` and the gain of those windows agree within 1 mV and 0.01 dB. Runs in the bypass configuration too | ip1db_dbm, gain_ss_db, outp_compression_db and outn_compression_db (each output alone at the 1 dB point), mean_in_v, margin_ma_v, margin_msink_v and margin_mcg_v (least Vds - Vdsat, schematic only), ip1db_sweep_dbm (the sweep's own) |
| `stab` | transients with and without a 20 mV, 200 ps pulse, source 50, 75 and 100 ohm | ring_ratio |
| `step` | bypass configuration: AC from 10 MHz to 3 GHz in the normal mode, then in the bypass | step_48_db, step_500_db, step_860_db (normal gain less bypass gain), step_spread_db, the bypass's s11_max_db, gain_min_db, c_in_860_pf and g_in_860_ms, c_in_860_normal_pf |
| `modeswitch` | bypass configuration: the operating point in each mode, then a transient from the normal operating point with a -30 dBm tone at 500 MHz while `byp` rises at 0.1 us and falls at 1.8 us | in_dc_normal_v, in_dc_bypass_v, in_dc_shift_mv, settle_err_max_db (1 us after each edge against the end of that mode), latch_err_db (end of the run against its start), step_tran_db (differential gain referred to `in`), power_normal_mw, power_bypass_mw |
| `pad` | the core behind the extracted pad `elbal_pad` and a bond wire (`lbond`, 1 nH): AC from 10 MHz to 20 GHz, .noise, and the transients of `stab` | s11_max_db, nf_max_db, re_yin_min_ms, ring_ratio |
| `loop` | command: AC from 10 MHz to 20 GHz of the core as it is, without CF, and without CF and CN2, source 50, 75 and 100 ohm | loop_gain_max, loop_gain_max_hz, loop_gain_500mhz (both loops), mf_loop_gain_max, mf_loop_gain_max_hz, mf_loop_gain_500mhz (MF alone) |
| `model` | command: each leaf on its own bench, the fit, the model and the extracted core at 500 MHz | gain_err_db, and the model's and the transistors' gain, S11, balance and noise figure for comparison |
| `dcop`, `noise_devices` | operating point, headroom and noise shares, for the design notes (schematic) | |
| `twotone` | two-tone transient of the transistors, 500 MHz and 1 MHz apart unless `fc` and `spacing` are given, for `make records` | iip3_dbm, iip2_sum_dbm, iip2_diff_dbm |
| `touchstone` | AC with each of the three ports driven in turn, for `make touchstone` | the Touchstone file |

The long transients (`tran`, `stab`, `pad` and `modeswitch`) run as commands of `measure/merged.py`: it takes the plain deck, puts the sign-off's header and netlist in place of its cell includes, sets the row's parameters (such as `rs` and `lbond`) again before `.end`, merges the identical parallel MOS instances of the netlist into one instance with `m`, runs ngspice and hands the folder to the post script. The kit's MOS subcircuit passes `m` to its one PSP instance, so the merge is exact (the operating point agrees to 1e-9 V), and the extracted core, which draws every finger as an instance, simulates about five times faster. A mismatch sample is never merged, because merged fingers would share one draw. `p1db` merges the same way.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It runs the benches at every corner of `signoff/elbal.limits.toml`, a copy of the locked limits, on the netlist extracted from the drawn core, and holds each figure to the specification. `signoff/elbal_layout.toml` adds the DRC, LVS, LEF and gain of the drawn core alone, `signoff/elbal_pad.toml` the DRC, LVS and capacitance of the pad, and `signoff/elbal_bypass.toml` the rows of the bypass, with `byp` high. `signoff/elbal.toml` and `signoff/elbal_layout.toml` include `spice/normal.spice` and the bypass configuration `spice/bypass.spice`, which set the parameter `bypass` that every bench's `byp` source reads. The last line of each run is the verdict, and only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the verdict is SIGNOFF OPEN, and `.ci/run` prints that list.

The planted faults in `tests/faults/` are run by `make test` on the extracted layout. Each patches the schematic and the layout scripts together, so the extraction changes with it. `mbld_ratio` draws MBLD twice as wide as MB, and gain_imbalance catches it. `outp_route` gives `outp` about 1 mm more Metal2 than `outn`, and phase_imbalance catches it. `bias_swap` swaps `vg_cg` and `vg_cs` at the top level, and model_gain catches it, because the model is fitted from the unchanged leaves. `cn_x` returns CN2 from `x`, the CS path's mirror of `dcg`, as a capacitor drawn on the wrong side of the axis would be. `x` follows `in` inverted, so CN2 then adds about three times its own value at `in`, and s11 catches it. `byp_phase` exchanges the two outputs of the bypass driver in the schematic and the layout, so the normal mode runs in the bypass state, and the gain row catches it. The specification asks for a planted fault in any logic. Elbal has no logic, so no logic fault is planted. The stability row has two planted cases, and both stay stable, so both are listed misses. The case of the design review (MF fifteen times wider) takes MF's current from the sink and the loop gain falls, and the case with the sink cut to feed MF still keeps the loop gain under 1.

The row mf_loop_gain is the project's own and is not in the locked limits. It holds the return ratio of the two positive loops at `in`, MF and the neutralization by CN2, opened together, to 0.5 or less at every corner for a source of 50, 75 and 100 ohm. The `loop` bench (`measure/loopgain.py`) runs the source and load of `sparam` three times, on the netlist as it is, on a copy without CF, and on a copy without CF and CN2. The extracted devices are renumbered, so both capacitors are found by their terminals, and the bench fails unless there is exactly one of each. CF is the MIM from `outp` to the gate of the NMOS between `vdd` and `in`. CN2 is the MIM from `in` to the drain of MCG, the NMOS with a diffusion on `in` and its gate on `vg_cg`. Without CF the gate of MF is held by RF, and without CN2 nothing couples `dcg` back to `in`. The difference of the input admittances at `in` with and without the capacitors is the feedback part, and the return ratio is minus that difference over the sum of the source admittance (the source resistance behind 1 nF) and the open-loop admittance. It is positive where the feedback lowers the input conductance. loop_gain_max is taken with both capacitors out, and mf_loop_gain_max with CF alone out, so you can see how much of the return ratio is MF's. Note that the whole current of CN2 is taken out with it, so CN2 counts as a load where `dcg` no longer follows `in`, and the peak of loop_gain_max can sit at 20 GHz for that reason.

The design review of the plan, of the corner stage and of the model is kept in `doc/design_review.rst`, and the design notes, with the crossings and the failures met on the way, in `doc/design_notes.rst`.
