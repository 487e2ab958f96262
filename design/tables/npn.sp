npn13G2 gm and fT against collector current, self-heating on
@MODELS@
.temp @TEMP@
.options method=gear reltol=1e-4

* NX = 1 AT THREE VCE
ib06 0 b06 dc 1n ac 1
vc06 c06 0 dc 0.6
xq06 c06 b06 0 0 npn13G2 Nx=1
ib09 0 b09 dc 1n ac 1
vc09 c09 0 dc 0.9
xq09 c09 b09 0 0 npn13G2 Nx=1
ib12 0 b12 dc 1n ac 1
vc12 c12 0 dc 1.2
xq12 c12 b12 0 0 npn13G2 Nx=1

* SCALE CHECK AT VCE = 0.9 V
ibx2 0 bx2 dc 2n ac 1
vcx2 cx2 0 dc 0.9
xqx2 cx2 bx2 0 0 npn13G2 Nx=2
ibx4 0 bx4 dc 4n ac 1
vcx4 cx4 0 dc 0.9
xqx4 cx4 bx4 0 0 npn13G2 Nx=4
ibx8 0 bx8 dc 8n ac 1
vcx8 cx8 0 dc 0.9
xqx8 cx8 bx8 0 0 npn13G2 Nx=8

.control
set wr_singlescale
set appendwrite

* Every base is driven by a current, which keeps the hot, high-current end
* clear of thermal runaway. The base current per emitter climbs from 1 nA in
* 20 steps a decade and stops once any device passes 5 mA an emitter, well
* beyond peak fT, because the solver crawls there at the cold corners.
let ibase = 1e-9
let hot = 0
while ibase < 6.4e-5
  alter ib06 dc = ibase
  alter ib09 dc = ibase
  alter ib12 dc = ibase
  alter ibx2 dc = 2 * ibase
  alter ibx4 dc = 4 * ibase
  alter ibx8 dc = 8 * ibase

  op
  let ibv = const.ibase
  let const.hot = (-i(vc06) gt 5m) or (-i(vc09) gt 5m) or (-i(vc12) gt 5m) or (-i(vcx2) gt 10m) or (-i(vcx4) gt 20m) or (-i(vcx8) gt 40m)
  wrdata npn_op.txt ibv v(b06) v(b09) v(b12) v(bx2) v(bx4) v(bx8) i(vc06) i(vc09) i(vc12) i(vcx2) i(vcx4) i(vcx8) v(xq06.t) v(xq09.t) v(xq12.t) v(xqx2.t) v(xqx4.t) v(xqx8.t)

  ac dec 20 1e7 2e12
  let h06 = mag(i(vc06))
  let h09 = mag(i(vc09))
  let h12 = mag(i(vc12))
  let hx2 = mag(i(vcx2))
  let hx4 = mag(i(vcx4))
  let hx8 = mag(i(vcx8))
  let y06 = real(i(vc06) / v(b06))
  let y09 = real(i(vc09) / v(b09))
  let y12 = real(i(vc12) / v(b12))
  let yx2 = real(i(vcx2) / v(bx2))
  let yx4 = real(i(vcx4) / v(bx4))
  let yx8 = real(i(vcx8) / v(bx8))
  wrdata npn_ac.txt h06 h09 h12 hx2 hx4 hx8 y06 y09 y12 yx2 yx4 yx8

  destroy all
  if hot
    break
  end
  let const.ibase = const.ibase * 10 ^ 0.05
end
.endc
.end
