.subckt lo_driver lo_p lo_n out_p out_n vbb vbn vcc vss

* INPUT FOLLOWERS
xrbp vbb lo_p vss rppd w=1u l=4u                     ; 1.1 kohm feed, 40x the 25 ohm source
xrbn vbb lo_n vss rppd w=1u l=4u                     ; 1.1 kohm feed, 40x the 25 ohm source

* The stoppers keep the real part of the pin impedance positive from 1 to 200 GHz,
* so the pins stay stable whatever reactance the package adds.
xrsp lo_p bp vss rsil w=1u l=1.5u                    ; 19 ohm, just cancels the negative input resistance
xrsn lo_n bn vss rsil w=1u l=1.5u                    ; 19 ohm, just cancels the negative input resistance

* Ten single-emitter devices a side, each with its own area draw, so that the
* kit's 10% device mismatch averages out between the two sides.
xqp0 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp1 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp2 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp3 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp4 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp5 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp6 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp7 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp8 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqp9 vcc bp ep vss npn13G2 Nx=1                      ; 0.85 mA
xqn0 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn1 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn2 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn3 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn4 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn5 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn6 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn7 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn8 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xqn9 vcc bn en vss npn13G2 Nx=1                      ; 0.85 mA
xmsp ep vbd vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; 8.5 mA, wide for compliance at ss_cold
xmsn en vbd vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; 8.5 mA, wide for compliance at ss_cold
xccp ep out_p cap_cmim w=30u l=30u                   ; 1.35 pF, 2 ohm at 60 GHz
xccn en out_n cap_cmim w=30u l=30u                   ; 1.35 pF, 2 ohm at 60 GHz

* SINK REFERENCE
* The reference is (vcc - VGS) across rppd, whose low temperature coefficient keeps
* the follower current from falling at ss_hot, where the gain is lowest.
xrref vcc vbd vss rppd w=1u l=2.6u                   ; 730 ohm, 0.85 mA at tt
xmref vbd vbd vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; one tenth of a sink, same finger width
xcbd vbd vss cap_cmim w=20u l=20u                    ; 0.6 pF against LO feedthrough from the sink gates

* BUFFER BIAS
* The lo_buffer load is a fixed 20 fF, so its current is set by rppd and does not follow R1.
xrtop vcc vbb vss rppd w=2u l=1u                     ; 160 ohm, vbb 45 mV below vcc
xrmid vbb vbn vss rppd w=1u l=9.5u                   ; 2.5 kohm, 0.25 mA reference
xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; one eighth of a buffer sink
xcbb vbb vss cap_cmim w=20u l=20u                    ; 0.6 pF decoupling
xcbn vbn vss cap_cmim w=20u l=20u                    ; 0.6 pF decoupling
.ends lo_driver
