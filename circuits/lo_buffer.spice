.subckt lo_buffer in out vbb vbn vcc vss
xcc in bb cap_cmim w=20u l=20u                       ; 0.6 pF, 0.1 dB divider with the base
xrb vbb bb vss rhigh w=0.5u l=3u                     ; 10 kohm, base drop below 60 mV at ss_hot

* A follower into 20 fF shows a negative input resistance from about 15 to 150 GHz.
* The stopper halves it and leaves the step response without ringing.
xrs bb b vss rsil w=1u l=7u                          ; 57 ohm base stopper

* The kit draws one area mismatch of 10% for a whole npn13G2 whatever its Nx, so
* the follower is two separate single-emitter devices that average their draws.
* Two emitters rather than three load the filter output less and leave the gain
* less sensitive to those draws. At ff_cold they ring by 8% with 150 pH in the base
* and oscillate with 200 pH.
xqa vcc b out vss npn13G2 Nx=1                       ; 0.9 mA, under the 2.1 mA of peak fT at ss_hot
xqb vcc b out vss npn13G2 Nx=1                       ; 0.9 mA, under the 2.1 mA of peak fT at ss_hot
xms out vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; 1.8 mA, 8x the vbn diode
.ends lo_buffer
