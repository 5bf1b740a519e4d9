Crossings
=========

The three sign-off corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. The crossings that the specification's ranges also allow are run outside CI with ``make -j2 crossings``, which runs each block's shortest bench through ``signoff/crossings/crossings.toml``. That configuration adds four corners to the sign-off configuration and changes nothing else.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Passives and bipolars
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs

Results
-------

All figures are from the schematic, one ``signoff sim`` run of each bench at each crossing. Only the bias, divider and regulator benches were run. The tune-step, pump, ring and tune benches have not been run at the crossings yet, and ``signoff/pending`` lists that.

.. list-table:: Bias bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - vbg, V
     - no result
     - 0.7916
     - 0.7774
     - 0.8211
   * - iref, uA
     - no result
     - 11.04
     - 10.85
     - 9.681
   * - vref (row bias_vref, 0.833 to 0.867 V)
     - no result
     - 0.8361
     - 0.8216 (missed)
     - 0.8698 (missed)

At slow_cold the bias bench's transient stops with a time step too small in the bandgap's npn13G2 (xq2) 0.24 us after the start, so the bandgap's start-up at ss and -40 C is not shown to work. The regulator bench at the same crossing stops in its lock-point search before the regulator runs, because band 2 at 0.55 V tune gives fewer than eleven rising edges in the search's 45 ns run there, so it says nothing about the bias. With passives at the other extreme, vbg moves with the bipolars' corner while the resistor ratio holds, and vref leaves its 2% window both ways. Neither case is mended yet. Both are listed in ``signoff/pending``.

A bias with a cascode half on every unit and a slower start-up device was also run at the crossings (Design failures, Bias). Its bandgap started at slow_cold (vref 0.8387 V), and vref was 0.8292 V at fast_hot_low, 0.8197 V at slow_fast_passives and 0.8701 V at fast_slow_passives, with the regulator's impedance and rejection held wherever it ran. That bias was taken back, because the model and loop benches' DC map of the tune path stopped at slow on it, so the tables above hold for the bias in use.

.. list-table:: Divider bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - Highest input frequency, MHz
     - 1200
     - 2000
     - 1200
     - 2000
   * - Every N from 5 to 10 divides right
     - yes
     - yes
     - yes
     - yes

The divider row's 1183 MHz is 1.2 times the first cut's fastest ring. The second cut's fastest ring asks for 1.2 x 876 = 1051 MHz at typ, 844 MHz at slow and 1364 MHz at fast, and the divider gives 1500, 1200 and 2500 MHz at those corners.

.. list-table:: Regulator bench
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - vreg (row regulator_output, 0.833 to 0.867 V)
     - no result
     - 0.8364
     - 0.8270 (missed)
     - 0.8696 (missed)
   * - Output impedance over a tenth of the ring's resistance (at most 1)
     - no result
     - 0.593
     - 0.519
     - 0.514
   * - Rejection at 5, 20 and 50 MHz, dB (at least 26)
     - no result
     - 31.3, 36.8, 33.4
     - 35.6, 37.9, 39.0
     - 32.8, 35.1, 31.5

The regulator holds its impedance and rejection at every crossing it ran. Its output follows vref, so it leaves the 2% window wherever the bias block's vref does.
