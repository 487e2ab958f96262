sg13_lv_nmos triode unit, W = 1 um, L = 0.13 um, centred on VCM
@MODELS@
.temp @TEMP@
.options reltol=1e-4

* BIAS
vd d 0 dc 0.25 ac 1
vs s 0 dc 0.15
vg gate 0 dc 0.9

* DEVICE
xm d g s 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrg gate g 0 rhigh w=0.5u l=6.08u  $ 20 kohm at tt, isolates the gate at 60 GHz

.control
set wr_singlescale
set appendwrite

* The drain is driven at 60 GHz and the current is taken at the source,
* so the table holds the series admittance and not the shunt junction load.
* VCM follows rppd across corners, so the table spans it.
foreach vcm 0.1 0.15 0.2 0.25
foreach vds 0.001 0.002 0.005 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08 0.09 0.1
  alter vd dc = $vcm + $vds / 2
  alter vs dc = $vcm - $vds / 2
  let vgate = 0.6
  while vgate < 1.2605
    alter vg dc = vgate
    ac lin 1 60e9 60e9
    let vcmv = $vcm
    let vdsv = $vds
    let vgv = const.vgate
    let idv = @n.xm.nsg13_lv_nmos[ids]
    let gdsv = @n.xm.nsg13_lv_nmos[gds]
    let cggv = @n.xm.nsg13_lv_nmos[cgg] + @n.xm.nsg13_lv_nmos[cgsol] + @n.xm.nsg13_lv_nmos[cgdol]
    let yre = real(i(vs))
    let yim = imag(i(vs))
    wrdata triode.txt vcmv vdsv vgv idv gdsv cggv yre yim
    destroy all
    let const.vgate = const.vgate + 0.01
  end
end
end
.endc
.end
