.. Written by doc/characteristics.py from the sign-off run's values; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 16

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - VREF when READY rises (V)
     - 1.189
     - 1.196
     - 1.2
     - 1.176 to 1.224
     - extracted
   * - Wake-up, EN to VREF within 1 mV of final (us)
     - 3.018
     - 3.018
     - 3.835
     - at most 5
     - extracted
   * - Wake-up, 10 mismatch samples at tt (us)
     - 3.011
     - 
     - 3.025
     - at most 5
     - extracted
   * - VREF after READY, distance from final (mV)
     - 0.0007817
     - 0.001044
     - 0.001328
     - at most 1
     - extracted
   * - VREF error after trim, 27 C (%)
     - -0.1557
     - 0.05133
     - 0.05133
     - -0.3 to 0.3
     - extracted
   * - VREF error after trim, 30 mismatch samples at tt (%)
     - -0.1736
     - 
     - 0.179
     - -0.3 to 0.3
     - extracted
   * - VREF error at the mid code, 27 C (%)
     - -0.6876
     - -0.3095
     - 0.243
     - reported
     - extracted
   * - Temperature coefficient after trim, -40 to 105 C (ppm/C)
     - 10.84
     - 15.48
     - 16.22
     - at most 50
     - extracted
   * - Temperature coefficient after trim, 30 mismatch samples at tt (ppm/C)
     - 7.711
     - 
     - 37.17
     - at most 50
     - extracted
   * - VREF at the bit decisions, from static (mV)
     - 0.06767
     - 0.1077
     - 0.186
     - at most 0.5
     - extracted
   * - DC supply rejection (dB)
     - 57.68
     - 63.63
     - 64.43
     - at least 45
     - extracted
   * - DC supply rejection at ss, 2.7 V, 105 C (dB)
     - 56.2
     - 
     - 56.2
     - at least 45
     - extracted
   * - Supply current during conversion, boost off (uA)
     - 112.8
     - 112.8
     - 112.8
     - at most 180
     - extracted
   * - Powered-down current, AVDD and the shifters' DVDD, never woken or 0.9 to 1 ms after EN falls after a wake (nA)
     - 4.125
     - 
     - 4.125
     - at most 200
     - extracted
   * - Largest VCE of any npn13G2 in a wake at 3.6 V (V)
     - 0.7053
     - 0.9106
     - 1.111
     - at most 1.2
     - extracted
   * - Phase margin, reference loop (deg)
     - 63.93
     - 64.88
     - 65.21
     - at least 45
     - extracted
   * - Phase margin, buffer loop (deg)
     - 61.15
     - 65.79
     - 68.89
     - at least 45
     - extracted
   * - Phase margin, x held during the boost (deg)
     - 91.04
     - 99.08
     - 115.5
     - at least 45
     - extracted
   * - Start-up, worst case of the start-up bench (us)
     - 1.873
     - 1.926
     - 2.867
     - at most 2
     - extracted
   * - Start-up at 2.7 V, 10 mismatch samples at tt (us)
     - 2.043
     - 
     - 2.318
     - at most 2
     - extracted
   * - Operating points of the loop besides zero
     - 1
     - 1
     - 1
     - 1 to 1
     - extracted
   * - VREF peak in the start-up cases (V)
     - 1.233
     - 1.245
     - 1.249
     - at most 1.6
     - extracted
   * - VREF peak, AVDD step and second boost (V)
     - 1.256
     - 1.277
     - 1.293
     - at most 1.6
     - extracted
   * - Model wake-up against the transistors (%)
     - 0.7943
     - 5.04
     - 6.105
     - at most 10
     - model
   * - Model reference error over 1024 conversions (LSB)
     - 0.03896
     - 0.08056
     - 0.1596
     - reported
     - model
