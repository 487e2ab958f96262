.subckt lo_buffer in out vbb vbn vcc vss
xcc in bb cap_cmim w=12u l=12u                       ; 0.22 pF, 0.4 dB divider with the base
xrb vbb bb vss rhigh w=0.5u l=3u                     ; 10 kohm, base drop below 60 mV at ss_hot

* A follower into 20 fF shows a negative input resistance from about 15 to 150 GHz.
* The stopper halves it and leaves the step response without ringing.
xrs bb b vss rsil w=1u l=8u                          ; 65 ohm base stopper

* The kit draws one area mismatch of 10% for a whole npn13G2 whatever its Nx, so
* the follower is three separate single-emitter devices that average their draws.
xqa vcc b out vss npn13G2 Nx=1                       ; 0.6 mA, near peak fT
xqb vcc b out vss npn13G2 Nx=1                       ; 0.6 mA, near peak fT
xqc vcc b out vss npn13G2 Nx=1                       ; 0.6 mA, near peak fT
xms out vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; 1.8 mA, 8x the vbn diode
.ends lo_buffer
