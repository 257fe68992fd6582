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
   * - S11 behind the pad
     - 1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz
     - -9.85
     - -9.85
     - -9.42
     - dB
     - -8 dB max
   * - Noise figure behind the pad
     - 1 nH bond wire, pad and ESD diodes, largest from 48 to 860 MHz
     - 3.52
     - 4.41
     - 5.15
     - dB
     - 5.5 dB max
   * - Least real part of Yin
     - bond wire, pad and core, 10 MHz to 20 GHz, 1 and 3 nH
     - 0.0046
     - 0.0260
     - 0.0505
     - mS
     - 0 mS min
   * - Ring ratio behind the pad
     - 1 and 3 nH, source 50, 75 and 100 ohm
     - 0.0028
     - 0.0030
     - 0.0033
     -
     - 0.1 max
   * - Return ratio of the MF and CN2 loops
     - largest from 10 MHz to 20 GHz, source 50, 75 and 100 ohm
     - 0.123
     - 0.138
     - 0.152
     -
     - 0.5 max
