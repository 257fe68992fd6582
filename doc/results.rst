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
     - 16.17
     - 17.37
     - 18.59
     - dB
     - 13 dB min
   * - Transient gain at 500 MHz
     - after power-up, -40 dBm tone, weaker output doubled
     - 17.59
     - 18.25
     - 19.76
     - dB
     - 13 dB min
   * - Noise figure
     - largest from 48 to 860 MHz, source at 290 K
     - 3.48
     - 4.37
     - 5.10
     - dB
     - 5.5 dB max
   * - S11 against 75 ohm
     - largest from 48 to 860 MHz
     - -9.69
     - -9.69
     - -9.33
     - dB
     - -8 dB max
   * - Gain imbalance
     - 860 MHz, 30 mismatch samples a corner
     - 0.01
     - 0.21
     - 0.71
     - dB
     - 1 dB max
   * - Phase error from 180 degrees
     - 860 MHz, 30 mismatch samples a corner
     - 0.67
     - 1.20
     - 2.25
     - deg
     - 5 deg max
   * - Input 1 dB compression point
     - 500 MHz, available source power
     - -4.6
     - -3.4
     - -2.6
     - dBm
     - -22 dBm min
   * - Supply power
     - tt only, reference current included
     -
     - 20.94
     -
     - mW
     - 24 mW max
   * - Ring ratio after an input pulse
     - source 50, 75 and 100 ohm
     - 0.0028
     - 0.0030
     - 0.0033
     -
     - 0.1 max
   * - Model gain error
     - 500 MHz, model against the transistors
     - 0.00
     - 0.04
     - 0.09
     - dB
     - 0.5 dB max
