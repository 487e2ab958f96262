Input pin stability
===================

The LO pins drive ten npn13G2 followers a side, whose emitters carry the filter
input through 1.35 pF. A follower with a capacitive emitter load shows a
negative input resistance over a wide band, and the filter and the sink add to
that load. The previous driver countered it only with 19 ohm rsil base
stoppers. Its differential pin impedance had a negative real part from 27 to
82 GHz at ff_cold, and each pin's common-mode impedance one from 42 to
120 GHz once the capacitor plates were counted, so a low-impedance source with
some package inductance made it oscillate.

Pin network
-----------

Each pin now has its own network, which acts in differential and in common
mode alike:

- a 290 ohm rppd shunt from the pin to vbb (w = 2 um, l = 2 um), which is also
  the base feed. vbb is decoupled by 0.6 pF inside the driver, so the shunt
  returns to AC ground in both modes.
- a 17 ohm rppd stopper in series with the ten bases (w = 12 um, l = 0.5 um).

Without a stopper the negative resistance moves up to 56 to 200 GHz, where the
shunt alone cannot cover it. rppd moves about 10% over the corners while rsil
doubles from ff_cold to ss_hot, so the stopper can be sized for ff_cold, where
stability is tightest, without growing where gain is lowest.

The gain row is taken from the pins, so the shunts cost it nothing. They do
load the source: the 60 GHz transient from 200 mVpp behind 50 ohm gives
-11.48 dB at tt, against -10.49 dB with the previous driver.

Pin impedance
-------------

The least real part from 1 to 200 GHz is positive at every corner in both
modes, with the drawn driver extracted, the core extracted and the loop and
followers as schematic, at code 8 (the code moves it by under 0.3 ohm). The
block deck loads the driver alone with kit devices equal to the filter input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential (ohm)
     - Common mode, each pin (ohm)
     - Driver alone, both modes (ohm)
   * - tt
     - 20.9
     - 6.4
     - 7.3
   * - ss_cold
     - 24.9
     - 7.8
     - 8.6
   * - ss_hot
     - 24.7
     - 7.6
     - 8.3
   * - ff_cold
     - 17.7
     - 5.8
     - 6.7

The macro figures come from ``signoff sim signoff/henqg.toml pins --samples 0``
and the driver's from ``signoff run signoff/lo_driver.toml``, both at commit
d73f9fa. A passive source therefore cannot make the pins oscillate anywhere in
that band.

Kicks from a low-impedance source
---------------------------------

The driver alone, loaded as in its block deck, is fed from 5 ohm and a package
inductance a side, DC-blocked by 2 pF. A 2 ps step of 50 mV on both sides
kicks the common mode, and one of 25 mV in antiphase kicks the difference. The
ringing is the pin voltage (common mode or difference) less its 40 ps moving
average, and we compare its peak-to-peak value from 1.5 to 1.9 ns with that
from 0.1 to 0.5 ns. Every case decays by more than 50 times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Inductance (nH)
     - Common-mode kick, late / early
     - Differential kick, late / early
     - Result
   * - tt
     - 0.1
     - 0.0008
     - 0.0052
     - decays
   * - tt
     - 0.3
     - 0.0002
     - 0.0002
     - decays
   * - tt
     - 0.6
     - 0.0002
     - 0.0001
     - decays
   * - tt
     - 1.0
     - 0.0002
     - 0.0002
     - decays
   * - ss_cold
     - 0.1
     - 0.0010
     - 0.0166
     - decays
   * - ss_cold
     - 0.3
     - 0.0001
     - 0.0002
     - decays
   * - ss_cold
     - 0.6
     - 0.0001
     - 0.0001
     - decays
   * - ss_cold
     - 1.0
     - 0.0001
     - 0.0001
     - decays
   * - ss_hot
     - 0.1
     - 0.0009
     - 0.0112
     - decays
   * - ss_hot
     - 0.3
     - 0.0001
     - 0.0002
     - decays
   * - ss_hot
     - 0.6
     - 0.0001
     - 0.0001
     - decays
   * - ss_hot
     - 1.0
     - 0.0001
     - 0.0002
     - decays
   * - ff_cold
     - 0.1
     - 0.0011
     - 0.0029
     - decays
   * - ff_cold
     - 0.3
     - 0.0004
     - 0.0002
     - decays
   * - ff_cold
     - 0.6
     - 0.0005
     - 0.0002
     - decays
   * - ff_cold
     - 1.0
     - 0.0007
     - 0.0003
     - decays

The figures come from ``signoff sim signoff/lo_driver.toml kick --samples 0``
at commit d73f9fa, on the extracted driver. The same deck run by hand at
ff_cold with the previous driver (two unused ports added) grows in common mode
at 0.3 nH (84 to 133 mVpp) and in difference at 0.3, 0.6 and 1 nH (to 1.05,
1.75 and 1.03 Vpp), which shows that the deck sees the oscillation it is meant
to exclude.

Return loss
-----------

The input is mostly capacitive, so it is poorly matched to 100 ohm. The table
gives the least return loss from 57 to 64 GHz against 100 ohm differential,
from the same macro runs as the pin impedance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Return loss (dB)
   * - tt
     - 1.76
   * - ss_cold
     - 2.17
   * - ss_hot
     - 2.32
   * - ff_cold
     - 1.48
