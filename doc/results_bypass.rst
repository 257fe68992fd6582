.. Written by doc/results.py from the values of signoff run signoff/elbal_bypass.toml (make test), extracted core; do not edit by hand.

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
   * - Gain step at 48 MHz
     - normal minus bypass
     - 12.98
     - 13.17
     - 13.20
     - dB
     - 12 to 15 dB
   * - Gain step at 500 MHz
     - normal minus bypass
     - 12.77
     - 13.03
     - 13.10
     - dB
     - 12 to 15 dB
   * - Gain step at 860 MHz
     - normal minus bypass
     - 12.56
     - 12.90
     - 13.03
     - dB
     - 12 to 15 dB
   * - Spread of the gain step
     - largest minus least of the three
     - 0.17
     - 0.27
     - 0.43
     - dB
     - 1.5 dB max
   * - S11 against 75 ohm
     - largest from 48 to 860 MHz
     - -9.97
     - -9.95
     - -9.55
     - dB
     - -8 dB max
   * - Noise figure
     - largest from 48 to 860 MHz, source at 290 K
     - 11.72
     - 13.18
     - 14.17
     - dB
     - 21 dB max
   * - Gain imbalance
     - 860 MHz, 30 mismatch samples a corner
     - 0.00
     - 0.36
     - 0.66
     - dB
     - 1 dB max
   * - Phase error from 180 degrees
     - 860 MHz, 30 mismatch samples a corner
     - 0.00
     - 0.54
     - 2.33
     - deg
     - 5 deg max
   * - Input 1 dB compression point
     - 500 MHz, levels held five time constants
     - 5.2
     - 6.1
     - 7.1
     - dBm
     - 5 dBm min
   * - Change of the DC level of in
     - between the two modes
     - 3.97
     - 4.91
     - 7.69
     - mV
     - 10 mV max
   * - Settling after each edge of byp
     - outputs 1 us after the edge against their new amplitude
     - 0.09
     - 0.15
     - 0.23
     - dB
     - 0.5 dB max
   * - Return to the normal mode
     - outputs at the end against their first amplitude
     - 0.002
     - 0.011
     - 0.048
     - dB
     - 0.5 dB max
   * - Supply power
     - every corner, reference current included
     - 19.49
     - 21.60
     - 23.51
     - mW
     - 24 mW max
