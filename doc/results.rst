.. Written by doc/results.py from the values of signoff run signoff/elbal.toml (make test), extracted core; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 6 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Differential voltage gain
     - least from 48 to 860 MHz
     - 16.58
     - 17.62
     - 18.83
     - dB
     - 13 dB min
   * - Transient gain at 500 MHz
     - after power-up, -40 dBm tone, weaker output doubled
     - 17.58
     - 18.26
     - 19.78
     - dB
     - 13 dB min
   * - Noise figure
     - largest from 48 to 860 MHz, source at 290 K
     - 3.33
     - 4.18
     - 4.82
     - dB
     - 5.5 dB max
   * - S11 against 75 ohm
     - largest from 48 to 860 MHz
     - -9.20
     - -9.20
     - -8.93
     - dB
     - -8 dB max
   * - Gain imbalance
     - 860 MHz, 30 mismatch samples a corner
     - 0.01
     - 0.38
     - 0.72
     - dB
     - 1 dB max
   * - Phase error from 180 degrees
     - 860 MHz, 30 mismatch samples a corner
     - 1.07
     - 1.80
     - 3.17
     - deg
     - 5 deg max
   * - Input 1 dB compression point
     - 500 MHz, available source power
     - -3.9
     - -2.5
     - -1.6
     - dBm
     - -22 dBm min
   * - Supply power
     - tt only, reference current included
     -
     - 20.96
     -
     - mW
     - 24 mW max
   * - Ring ratio after an input pulse
     - source 50, 75 and 100 ohm
     - 0.0032
     - 0.0034
     - 0.0037
     -
     - 0.1 max
   * - Model gain error
     - 500 MHz, model against the transistors
     - 0.10
     - 0.12
     - 0.13
     - dB
     - 0.5 dB max
