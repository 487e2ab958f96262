sg13_lv saturation sweep, W = 1 um, four lengths, VSB 0 and 0.25 V
@MODELS@
.temp @TEMP@
.options reltol=1e-4

* BIAS
* The SIGN token negates every source in the PMOS deck, which mirrors the
* NMOS bias about the bulk.
vgs g 0 dc 0
vds d 0 dc @SIGN@0.5
vg25 g25 g dc @SIGN@0.25
vd25 d25 d dc @SIGN@0.25
vs25 s25 0 dc @SIGN@0.25

* VSB = 0
x0l130 d g 0 0 @DEVICE@ w=1u l=0.13u ng=1
x0l260 d g 0 0 @DEVICE@ w=1u l=0.26u ng=1
x0l500 d g 0 0 @DEVICE@ w=1u l=0.5u ng=1
x0l1000 d g 0 0 @DEVICE@ w=1u l=1u ng=1

* VSB = 0.25 V
x25l130 d25 g25 s25 0 @DEVICE@ w=1u l=0.13u ng=1
x25l260 d25 g25 s25 0 @DEVICE@ w=1u l=0.26u ng=1
x25l500 d25 g25 s25 0 @DEVICE@ w=1u l=0.5u ng=1
x25l1000 d25 g25 s25 0 @DEVICE@ w=1u l=1u ng=1

.control
set wr_singlescale
set wr_vecnames
save v(g) v(d)
foreach dev x0l130 x0l260 x0l500 x0l1000 x25l130 x25l260 x25l500 x25l1000
  foreach par ids gm gds gmb cgg cgsol cgdol vdss vth
    save @n.{$dev}.n@DEVICE@[{$par}]
  end
end

dc vgs 0 @SIGN@1.3 @SIGN@0.01 vds @SIGN@0.025 @SIGN@1.3 @SIGN@0.025

* one file per device
foreach dev x0l130 x0l260 x0l500 x0l1000 x25l130 x25l260 x25l500 x25l1000
  wrdata {$dev}.txt v(g) v(d) @n.{$dev}.n@DEVICE@[ids] @n.{$dev}.n@DEVICE@[gm] @n.{$dev}.n@DEVICE@[gds] @n.{$dev}.n@DEVICE@[gmb] @n.{$dev}.n@DEVICE@[cgg] @n.{$dev}.n@DEVICE@[cgsol] @n.{$dev}.n@DEVICE@[cgdol] @n.{$dev}.n@DEVICE@[vdss] @n.{$dev}.n@DEVICE@[vth]
end
.endc
.end
