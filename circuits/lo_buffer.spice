.subckt lo_buffer in out vbb vbn vcc vss

* COUPLING
* The Metal5 plate (second terminal) is the input, so the core's Metal5 stub ends on
* it. Through the coupling, the wiring of both plates loads the filter output almost
* whole.
xcc bb in cap_cmim w=11.5u l=11.5u                   ; 0.2 pF, best gain at ss_hot with both plates extracted
xrb vbb bb vss rhigh w=0.5u l=3u                     ; 10 kohm, base drop below 60 mV at ss_hot

* A follower into 20 fF shows a negative input resistance far above the LO band.
* The stopper is rppd so that it does not double from ff_cold to ss_hot as rsil does.
xrs bb b vss rppd w=2u l=0.5u                        ; 100 ohm, best gain at ss_hot, no ringing at ff_cold

* FOLLOWER
* One device of two emitters has no base or emitter wiring between cells, which
* the base pays for in gain. The kit draws one area mismatch of 10% for a whole
* npn13G2 whatever its Nx, so the follower's spread is that of a single device.
xqf vcc b out vss npn13G2 Nx=2                       ; 1.6 mA at ss_hot

* SINK
* The output node's capacitance is what the follower pays for. A single-emitter npn13G2
* puts less than half the capacitance of an NMOS sink of the same current on it.
* Its base sits a degeneration drop above its VBE, and gain falls once its collector-base
* junction nears forward bias at ss_hot, so the drop is kept small.
xqs out vbn es vss npn13G2 Nx=1                      ; 1.6 mA at ss_hot, mirrored from the vbn diode
xre es vss vss rppd w=4u l=0.5u                      ; 50 ohm, current mismatch under 3%
.ends lo_buffer
