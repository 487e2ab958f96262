.subckt lo_driver lo_p lo_n out_p out_n vbb vbn en vcc vdd vss

* PIN NETWORK
* The followers loaded by the filter show a negative resistance far above the LO
* band, in differential and in common mode. The shunt to vbb acts on each pin
* in both modes, and the stopper is rppd so that it does not double at ss_hot as
* rsil would.
xrhp vbb lo_p vss rppd w=2u l=2u                     ; 290 ohm shunt, also the base feed
xrhn vbb lo_n vss rppd w=2u l=2u                     ; 290 ohm shunt, also the base feed
xrsp lo_p bp vss rppd w=12u l=0.5u                   ; 17 ohm stopper
xrsn lo_n bn vss rppd w=12u l=0.5u                   ; 17 ohm stopper

* INPUT FOLLOWERS
* Ten single-emitter devices a side, each with its own area draw, so that the
* kit's 10% device mismatch averages out between the two sides.
xqp0 vcc bp emit_p vss npn13G2 Nx=1                  ; 0.88 mA
xqp1 vcc bp emit_p vss npn13G2 Nx=1
xqp2 vcc bp emit_p vss npn13G2 Nx=1
xqp3 vcc bp emit_p vss npn13G2 Nx=1
xqp4 vcc bp emit_p vss npn13G2 Nx=1
xqp5 vcc bp emit_p vss npn13G2 Nx=1
xqp6 vcc bp emit_p vss npn13G2 Nx=1
xqp7 vcc bp emit_p vss npn13G2 Nx=1
xqp8 vcc bp emit_p vss npn13G2 Nx=1
xqp9 vcc bp emit_p vss npn13G2 Nx=1
xqn0 vcc bn emit_n vss npn13G2 Nx=1
xqn1 vcc bn emit_n vss npn13G2 Nx=1
xqn2 vcc bn emit_n vss npn13G2 Nx=1
xqn3 vcc bn emit_n vss npn13G2 Nx=1
xqn4 vcc bn emit_n vss npn13G2 Nx=1
xqn5 vcc bn emit_n vss npn13G2 Nx=1
xqn6 vcc bn emit_n vss npn13G2 Nx=1
xqn7 vcc bn emit_n vss npn13G2 Nx=1
xqn8 vcc bn emit_n vss npn13G2 Nx=1
xqn9 vcc bn emit_n vss npn13G2 Nx=1

* Every fF on the emitter costs gain at ss_hot. A 40 um sink keeps the same
* compliance as an 80 um one at L = 0.13 um and halves its drain capacitance.
xmsp emit_p vbd vss vss sg13_lv_nmos w=40u l=0.13u ng=20   ; 8.8 mA at tt
xmsn emit_n vbd vss vss sg13_lv_nmos w=40u l=0.13u ng=20   ; 8.8 mA at tt
xmkp emit_p enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; holds the emitter at vss while en is low
xmkn emit_n enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; holds the emitter at vss while en is low

* The Metal5 plate, the second terminal, sits on the emitter.
xccp out_p emit_p cap_cmim w=30u l=30u               ; 1.35 pF, 2 ohm at 60 GHz
xccn out_n emit_n cap_cmim w=30u l=30u               ; 1.35 pF, 2 ohm at 60 GHz

* ENABLE
xmin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* The level shifter swings the header gates from vss to vcc, over the rating of
* sg13_lv, so it is made of sg13_hv devices. It draws no static current.
xmla sleep en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmlb wake enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmlc sleep wake vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1      ; weak, so that vdd at ss_cold overrides it
xmld wake sleep vcc vcc sg13_hv_pmos w=0.3u l=1u ng=1      ; weak, so that vdd at ss_cold overrides it

* SINK REFERENCE
* A reference of (vcc - VGS) across rppd falls from tt to ss_hot with
* vcc, the rppd corner and VGS. Most of this one is a PTAT current, which rises
* from tt to ss_hot by as much as the rest falls, and the part through rref keeps
* ff_cold above the peak current that 600 mVpp needs there.
xmhr0 ref_top sleep vcc vcc sg13_hv_pmos w=80u l=0.4u ng=16  ; 40 mV at tt with xmhr1
xmhr1 ref_top sleep vcc vcc sg13_hv_pmos w=80u l=0.4u ng=16
xqa pa pa vss vss npn13G2 Nx=1
xqb0 pg pa qe vss npn13G2 Nx=1                       ; eight devices against xqa, VT ln 8 across rp
xqb1 pg pa qe vss npn13G2 Nx=1
xqb2 pg pa qe vss npn13G2 Nx=1
xqb3 pg pa qe vss npn13G2 Nx=1
xqb4 pg pa qe vss npn13G2 Nx=1
xqb5 pg pa qe vss npn13G2 Nx=1
xqb6 pg pa qe vss npn13G2 Nx=1
xqb7 pg pa qe vss npn13G2 Nx=1
xrp qe vss vss rppd w=2u l=6u                        ; 70 uA at tt
xpa pa pg ref_top ref_top sg13_lv_pmos w=40u l=1u ng=8
xpb pg pg ref_top ref_top sg13_lv_pmos w=40u l=1u ng=8
xpo0 vbd pg ref_top ref_top sg13_lv_pmos w=50u l=1u ng=10   ; 0.40 mA at tt from the four
xpo1 vbd pg ref_top ref_top sg13_lv_pmos w=50u l=1u ng=10
xpo2 vbd pg ref_top ref_top sg13_lv_pmos w=50u l=1u ng=10
xpo3 vbd pg ref_top ref_top sg13_lv_pmos w=50u l=1u ng=10
xrst pg vss vss rhigh w=0.5u l=40u                   ; start-up, 8 uA
xrref ref_top vbd vss rppd w=1u l=20u                ; 90 uA at tt
xmref vbd vbd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; one twentieth of a sink, same finger width
xmpd vbd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcbd vbd vss cap_cmim w=20u l=20u                    ; 0.6 pF against LO feedthrough from the sink gates

* BUFFER BIAS
* The follower sinks gain headroom as vbb nears vcc, so the header feeds vbb directly.
xmhb vbb sleep vcc vcc sg13_hv_pmos w=80u l=0.4u ng=16  ; 35 mV at tt
xrmid vbb vbn vss rppd w=1u l=9.5u                   ; 2.5 kohm, about 0.17 mA
xqbn vbn vbn ebn vss npn13G2 Nx=1                    ; diode of the npn13G2 sinks
xrebn ebn vss vss rppd w=1u l=6u                     ; 1.6 kohm, sinks at 1.6 mA at ss_hot
xmpn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcbb vbb vss cap_cmim w=20u l=20u                    ; 0.6 pF decoupling, also the AC return of the pin shunts
xcbn vbn vss cap_cmim w=20u l=20u                    ; 0.6 pF decoupling
.ends lo_driver
