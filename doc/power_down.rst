Loop power-down and the iref range
==================================

Power-down
----------

While en is low the op-amp is off and vc is clamped to vss, as before. The loop bias in circuits/loop_bias.spice now turns off every copy of iref as well, so that only the pin's own current flows from vdd.

- vcas goes to vdd, so both cascodes conduct fully and the iref diode keeps sinking the pin's current with its drain near its gate. The pin stays near 0.3 V.
- The NMOS copy that feeds the PMOS mirror has its gate opened and pulled down, like a code_mirror leg.
- The PMOS mirror's gate line and the VRT holder's gate go to vdd. Every PMOS copy is then off, and with it the VCM, VRB and VRT strings and the holder's source. vcm and vrb fall to vss, and the filter follows through its feeds.
- The cascode string is opened at its foot and pulled up to vdd, so its diode carries nothing.
- The sinks left on the iref gate line (the holder's sink, the op-amp's bias and the code mirror) hold their drains at vss, because nothing sources current into them.
- Each node between two off devices is tied to a rail (pfeed, vgate, vcm_top). A diode-connected node left to its own leakage was still 4.5 to 87 mV away from its operating point 2.9 us after en fell.

The foot of the cascode string is gated by vgate, the VRT diode, not by en. When en rises, the copy must pull the PMOS mirror's 4 pF of gate line down before any copy conducts, which takes about 150 ns at 11 uA. A foot on en let the string drain vcas within 20 ns, which turned the copy's cascode off again and left the bias in its state with no current until the iref pin had charged its 12 pF of mirror gates far enough for xstart (0.45 us). With the foot on vgate the string closes only once the mirror runs, and vcas stays at vdd until then. The foot is 64 um wide so that it drops 1 mV at ss_hot, where vgate is lowest. At 8 um it dropped 8.3 mV, which put the iref diode's drain 6 mV above VRB and moved the loop's conductance by 1.8% (vc 5.3 mV lower at code 12 at ss_hot), so the trim moved from code 12 to 13 there.

The idle bench (benches/idle.py) starts from en high, drops en at 100 ns and reads both supplies over the last 0.2 us of a 3 us transient. The vdd current includes the iref source and its 1 Mohm. The bench also reads 26 loop and filter nodes at the end of the run against an operating point solved with en low, and fails when any node sits more than 2 mV from it or outside the rails by more than 50 mV. A node that nothing holds keeps its charge from en high and fails that check.

Results of ``signoff sim signoff/henqg.toml idle --samples 0 -j 2`` at commit 4e78cad, no mismatch, extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (uW)
     - vcc (mW)
     - Both (uW)
     - iref pin (mV)
   * - tt
     - 13.10
     - 38.12
     - 38132
     - 302.0
   * - ss_cold
     - 12.28
     - 26.93
     - 26942
     - 368.3
   * - ss_hot
     - 12.50
     - 28.50
     - 28514
     - 303.1
   * - ff_cold
     - 13.83
     - 50.06
     - 50071
     - 293.5

- The vdd side is the iref source (10 uA and its 1 Mohm, 12.3 to 13.8 uW) and less than 0.2 uW of leakage. Before the change it drew 76.8 to 79.0 uA.
- The vcc side is the driver and the output followers, whose bias en does not yet switch. The idle_power row (at most 50 uW from both supplies) fails on it at every corner until their power-down is in place.
- Every listed node settled within 2 mV of the power-down operating point at every corner, and none left the rails.

Waking from en
--------------

``signoff sim signoff/henqg.toml loop_enable --samples 0 -j 2`` at commit 4e78cad (the RF path stays biased while en is low, so only the loop wakes):

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_settle (us)
     - bias_startup (us)
   * - tt
     - 0.714
     - 0.597
   * - ss_cold
     - 1.155
     - 0.916
   * - ss_hot
     - 1.027
     - 0.997
   * - ff_cold
     - 0.562
     - 0.350

The limit of both rows is 2 us. Before the change the worst was 0.932 us (loop_settle) and 1.280 us (bias_startup), both at ss_hot. loop_settle now includes the restart of the strings and the filter's common mode, which follows vcm through the feeds with about 90 ns. The enable probe is centred on the mean of the filter's two inputs instead of the string's VCM, so it sees that lag. Both rows must be run again once the driver and followers also wake from en.

The iref range
--------------

iref is 10 uA +-10% from a source of at least 1 Mohm. The benches give 10 uA with exactly 1 Mohm from the pin to vdd in parallel, and a row sets the source to 9 or 11 uA (SIGNOFF_IREF, henqg/facts.py). The replica's 100 mV and its current are both ratiometric in iref, so the filter's resistance is not, but VCM and with it vc follow the absolute current by about 16 mV and 23 mV per uA at ss_hot.

design/size.py checks the control window at the top of the range, 11 uA plus the source resistance's current into the pin (11.77 uA at ss_cold, 11.83 uA at ss_hot), as the trim judges it: the code that the trim selects there and two either side under vdd - 50 mV. The table's vc estimate reads 19 mV under the trim's operating point at that current, and the check adds it.

.. list-table::
   :header-rows: 1

   * - Unit width
     - vc at code 14, ss_hot, 11 uA
     - Codes that regulate, ss_hot, 11 uA
     - Gain at ss_hot, 10 uA
   * - 1.40 um
     - 1.094 V
     - 0 to 13
     - -11.837 dB
   * - 1.44 um
     - 1.085 V
     - 0 to 14
     - -11.882 dB
   * - 1.52 um
     - 1.067 V
     - 0 to 15
     - -11.972 dB

The figures are from ``signoff sim signoff/henqg.toml trim --corner ss_hot,ss_cold --samples 0 --at iref=9u,10u,11u`` on the extracted core: 1.40 um at commit 6953e4c with the iref parameter of e353547 in the working tree, 1.44 and 1.52 um from the sizing written with the width fixed, before the power-down change. 1.44 um is the least width at which the selected code and two either side regulate at 9 and 11 uA at both slow corners, and it costs 0.045 dB at ss_hot. At 1.52 um every code regulates, for 0.135 dB. The widening of 1.40 to 1.44 um is 2.9%, under the 5 to 11% that the plan forecast, because the plan's figure assumed a sizing recentred on an ideal 10 uA.

The iref rows of signoff/henqg.toml run the trim at 9 and 11 uA at ss_cold and ss_hot. At commit 4e78cad:

.. list-table::
   :header-rows: 1

   * - Corner, iref
     - Code
     - Phase (deg)
     - Amplitude (dB)
     - Gain (dB)
     - Regulating codes
   * - ss_cold, 9 uA
     - 11
     - 0.208
     - 0.018
     - -9.979
     - 0 to 15
   * - ss_cold, 11 uA
     - 10
     - 0.207
     - 0.019
     - -9.989
     - 0 to 14
   * - ss_hot, 9 uA
     - 13
     - 0.829
     - 0.124
     - -11.867
     - 0 to 15
   * - ss_hot, 11 uA
     - 12
     - 0.890
     - 0.120
     - -11.843
     - 0 to 14

With no mismatch the gain at ss_hot and 10 uA is -11.886 dB at code 12 (``signoff sim signoff/henqg.toml trim --samples 0 -j 2``, commit 4e78cad), against -11.837 dB at commit 6953e4c.
