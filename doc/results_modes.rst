.. Written by doc/results.py from the values of signoff run signoff/elbal.toml (make test), extracted core and signoff run signoff/elbal_bypass.toml (make test), extracted core; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 6

   * - Parameter
     - Normal typ
     - Normal worst
     - Bypass typ
     - Bypass worst
     - Unit
   * - Noise figure, largest from 48 to 860 MHz
     - 4.37
     - 5.10
     - 13.18
     - 14.17
     - dB
   * - S11, largest from 48 to 860 MHz
     - -9.69
     - -9.33
     - -9.95
     - -9.55
     - dB
   * - Gain imbalance at 860 MHz, with mismatch
     - 0.21
     - 0.71
     - 0.36
     - 0.66
     - dB
   * - Phase error at 860 MHz, with mismatch
     - 1.20
     - 2.25
     - 0.54
     - 2.33
     - deg
   * - Input 1 dB compression point at 500 MHz
     - -3.39
     - -4.58
     - 6.11
     - 5.16
     - dBm
