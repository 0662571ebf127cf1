* operating point of the core at the y bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/ccii_channels.spice
.include $ROOT/benches/ccii_channel_idle.spice
.param vdd=3.3 vdd18=1.8

* supplies and reference
vdd vdd 0 {vdd}
vdd18 vdd18 0 {vdd18}
iref vdd iref 10u

* bias, return and transducer
vbias bias 0 1.3
ry bias y 100
ryr bias yr 100
itransducer bias x 0
rtransducer x bias 20k
ctransducer x bias 10p

* idle channel at code 32
xchannel vdd vdd18 0 iref y yr x z ccii_channel_idle
cz z 0 0.5p

* probes
* a copy of each core device at the bench level, driven by the node voltages of the channel, gives its
* saturation voltage, because the extracted core's own devices are renumbered and can't be named.
* repeated units share their nodes, so one copy stands for each group. mss is left out, because it is
* a closed switch that holds the start-up node low, and so is the injector msi, which is off once the core runs
.subckt probe_nvt d g s b w=1 l=1
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
eb bp 0 b 0 1
xdevice dp gp sp bp sky130_fd_pr__nfet_05v0_nvt w={w} l={l}
.ends probe_nvt
.subckt probe_p5 d g s b w=1 l=1
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
eb bp 0 b 0 1
xdevice dp gp sp bp sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.ends probe_p5
.subckt probe_n5 d g s b w=1 l=1
ed dp 0 d 0 1
eg gp 0 g 0 1
es sp 0 s 0 1
eb bp 0 b 0 1
xdevice dp gp sp bp sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
.ends probe_n5

xprobe_mf xchannel.xcore.xdut.f y xchannel.xcore.xdut.e 0 probe_nvt w=80 l=1
xprobe_mn xchannel.xcore.xdut.xi xchannel.xcore.xdut.xi xchannel.xcore.xdut.b 0 probe_nvt w=80 l=1
xprobe_mj xchannel.xcore.xdut.h xchannel.xcore.xdut.h xchannel.xcore.xdut.xi 0 probe_nvt w=80 l=1
xprobe_mfc vdd xchannel.xcore.xdut.h xchannel.xcore.xdut.f 0 probe_nvt w=80 l=1
xprobe_mp xchannel.xcore.xdut.pc xchannel.xcore.xdut.e xchannel.xcore.xdut.a xchannel.xcore.xdut.a probe_p5 w=200 l=0.7
xprobe_md xchannel.xcore.xdut.dc xchannel.xcore.xdut.b xchannel.xcore.xdut.a xchannel.xcore.xdut.a probe_p5 w=200 l=0.7
xprobe_mpc xchannel.xcore.xdut.mir xchannel.xcore.xdut.vc xchannel.xcore.xdut.pc xchannel.xcore.xdut.pc probe_p5 w=90 l=0.7
xprobe_mdc xchannel.xcore.xdut.b xchannel.xcore.xdut.vc xchannel.xcore.xdut.dc xchannel.xcore.xdut.dc probe_p5 w=90 l=0.7
xprobe_mjs xchannel.xcore.xdut.jc xchannel.vbp vdd vdd probe_p5 w=6.4 l=2
xprobe_mjc xchannel.xcore.xdut.h xchannel.vbpc xchannel.xcore.xdut.jc vdd probe_p5 w=3.2 l=1
xprobe_mi xchannel.xcore.xdut.mi xchannel.xcore.xdut.mir xchannel.xcore.xdut.si 0 probe_n5 w=15 l=1
xprobe_mic xchannel.xcore.xdut.mir xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mi 0 probe_n5 w=40 l=0.5
xprobe_me xchannel.xcore.xdut.me xchannel.xcore.xdut.mir xchannel.xcore.xdut.se 0 probe_n5 w=15 l=1
xprobe_mec xchannel.xcore.xdut.e xchannel.xcore.xdut.mirc xchannel.xcore.xdut.me 0 probe_n5 w=40 l=0.5
xprobe_mb xchannel.xcore.xdut.mb xchannel.xcore.xdut.mir xchannel.xcore.xdut.sb1 0 probe_n5 w=15 l=1
xprobe_mbc xchannel.xcore.xdut.b xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mb 0 probe_n5 w=40 l=0.5
xprobe_mr xchannel.xcore.xdut.mr xchannel.xcore.xdut.mir xchannel.xcore.xdut.sr 0 probe_n5 w=15 l=1
xprobe_mrc xchannel.xcore.xdut.tg xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mr 0 probe_n5 w=40 l=0.5
xprobe_mtr xchannel.xcore.xdut.t xchannel.xcore.xdut.tg vdd vdd probe_p5 w={tail_unit_w} l=1
xprobe_mtrc xchannel.xcore.xdut.tg xchannel.xcore.xdut.e xchannel.xcore.xdut.t xchannel.xcore.xdut.t probe_p5 w=200 l=0.7
xprobe_mt xchannel.xcore.xdut.a xchannel.xcore.xdut.tg vdd vdd probe_p5 w={tail_unit_w} l=1
xprobe_mr2 xchannel.xcore.xdut.mr2 xchannel.xcore.xdut.mir xchannel.xcore.xdut.sr2 0 probe_n5 w=15 l=1
xprobe_mrc2 xchannel.xcore.xdut.tg xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mr2 0 probe_n5 w=40 l=0.5
xprobe_mtr2 xchannel.xcore.xdut.t xchannel.xcore.xdut.tg vdd vdd probe_p5 w={tail_unit_w} l=1
xprobe_mtrc2 xchannel.xcore.xdut.tg xchannel.xcore.xdut.e xchannel.xcore.xdut.t xchannel.xcore.xdut.t probe_p5 w=200 l=0.7
xprobe_mvc vdd xchannel.xcore.xdut.e xchannel.xcore.xdut.vc 0 probe_nvt w=4 l=2
xprobe_mvs xchannel.xcore.xdut.vc xchannel.xcore.xdut.vn 0 0 probe_n5 w=4 l=1
xprobe_mvn xchannel.xcore.xdut.vn xchannel.xcore.xdut.vn 0 0 probe_n5 w=4 l=1
xprobe_mvp xchannel.xcore.xdut.vn xchannel.vbp vdd vdd probe_p5 w=1 l=2
xprobe_mgp xchannel.xcore.xdut.gp xchannel.vbp vdd vdd probe_p5 w=3.2 l=2
xprobe_mgpc xchannel.xcore.xdut.mirc xchannel.vbpc xchannel.xcore.xdut.gp vdd probe_p5 w=3.2 l=1
xprobe_mgn xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mirc xchannel.xcore.xdut.sgn 0 probe_n5 w=0.5 l=3.3

* output devices of both channels
* the other channel's output nodes exist only at these probes, so rshunt gives them a path to ground
.options rshunt=1e15
xprobe_mz xchannel.xcore.xdut.mz xchannel.xcore.xdut.mir xchannel.xcore.xdut.sz 0 probe_n5 w=15 l=1
xprobe_mzc xchannel.zout xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mz 0 probe_n5 w=40 l=0.5
xprobe_mjzs xchannel.xcore.xdut.jz xchannel.vbp vdd vdd probe_p5 w=6.4 l=2
xprobe_mjzc xchannel.zout xchannel.vbpc xchannel.xcore.xdut.jz vdd probe_p5 w=3.2 l=1
xprobe_mtz xchannel.xcore.xdut.tz xchannel.xcore.xdut.tg vdd vdd probe_p5 w={tail_unit_w} l=1
xprobe_mtzc xchannel.zout xchannel.xcore.xdut.e xchannel.xcore.xdut.tz xchannel.xcore.xdut.tz probe_p5 w=200 l=0.7
xprobe_mk xchannel.xcore.xdut.mk xchannel.xcore.xdut.kg xchannel.xcore.xdut.sk 0 probe_n5 w=15 l=1
xprobe_mkc xchannel.zout xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mk 0 probe_n5 w=40 l=0.5
xprobe_mkr xchannel.xcore.xdut.mkr xchannel.xcore.xdut.kg xchannel.xcore.xdut.skr 0 probe_n5 w=15 l=1
xprobe_mkrc xchannel.xcore.xdut.kg xchannel.xcore.xdut.mirc xchannel.xcore.xdut.mkr 0 probe_n5 w=40 l=0.5
xprobe_mks xchannel.xcore.xdut.kj xchannel.vbp vdd vdd probe_p5 w=6.4 l=2
xprobe_mkjc xchannel.xcore.xdut.kg xchannel.vbpc xchannel.xcore.xdut.kj vdd probe_p5 w=3.2 l=1
.csparam channel_sign={channel_sign}

.control
* margins at the y bias, then at both ends of the y range
let lowest = vector(3)
let vds_mf_minus_vgs_mn_mv = 0
let offset_mv = 0
let loop_current_ua = 0
let index = 0
foreach ybias 1.3 1.05 1.55
  alter vbias dc=$ybias
  op
  let margin = vector(32)
  let margin[0] = @m.xprobe_mf.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mf.xdevice.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let margin[1] = @m.xprobe_mn.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mn.xdevice.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let margin[2] = @m.xprobe_mj.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mj.xdevice.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let margin[3] = @m.xprobe_mfc.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mfc.xdevice.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let margin[4] = @m.xprobe_mp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[5] = @m.xprobe_md.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_md.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[6] = @m.xprobe_mpc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mpc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[7] = @m.xprobe_mdc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mdc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[8] = @m.xprobe_mjs.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mjs.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[9] = @m.xprobe_mjc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mjc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[10] = @m.xprobe_mi.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mi.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[11] = @m.xprobe_mic.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mic.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[12] = @m.xprobe_me.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_me.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[13] = @m.xprobe_mec.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mec.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[14] = @m.xprobe_mb.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mb.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[15] = @m.xprobe_mbc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mbc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[16] = @m.xprobe_mr.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mr.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[17] = @m.xprobe_mrc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mrc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[18] = @m.xprobe_mtr.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtr.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[19] = @m.xprobe_mtrc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtrc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[20] = @m.xprobe_mt.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mt.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[21] = @m.xprobe_mr2.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mr2.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[22] = @m.xprobe_mrc2.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mrc2.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[23] = @m.xprobe_mtr2.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtr2.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[24] = @m.xprobe_mtrc2.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtrc2.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[25] = @m.xprobe_mvc.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mvc.xdevice.msky130_fd_pr__nfet_05v0_nvt[vdsat]
  let margin[26] = @m.xprobe_mvs.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mvs.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[27] = @m.xprobe_mvn.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mvn.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  let margin[28] = @m.xprobe_mvp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mvp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[29] = @m.xprobe_mgp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mgp.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[30] = @m.xprobe_mgpc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mgpc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin[31] = @m.xprobe_mgn.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mgn.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  if channel_sign < 0
    let output = vector(8)
    let output[0] = @m.xprobe_mtz.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtz.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let output[1] = @m.xprobe_mtzc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mtzc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let output[2] = @m.xprobe_mk.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mk.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[3] = @m.xprobe_mkc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mkc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[4] = @m.xprobe_mkr.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mkr.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[5] = @m.xprobe_mkrc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mkrc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[6] = @m.xprobe_mks.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mks.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let output[7] = @m.xprobe_mkjc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mkjc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  else
    let output = vector(4)
    let output[0] = @m.xprobe_mz.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mz.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[1] = @m.xprobe_mzc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xprobe_mzc.xdevice.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let output[2] = @m.xprobe_mjzs.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mjzs.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let output[3] = @m.xprobe_mjzc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xprobe_mjzc.xdevice.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  end
  let least = vecmin(margin)
  if vecmin(output) < least
    let least = vecmin(output)
  end
  let lowest[index] = 1000 * least
  if index eq 0
    let vds_mf_minus_vgs_mn_mv[0] = 1000 * (@m.xprobe_mf.xdevice.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xprobe_mn.xdevice.msky130_fd_pr__nfet_05v0_nvt[vgs])
    let offset_mv[0] = 1000 * (v(x) - v(y))
    let loop_current_ua[0] = 2e6 * @m.xprobe_mf.xdevice.msky130_fd_pr__nfet_05v0_nvt[id]
  end
  echo margins at y = $ybias
  print margin
  print output
  let index = index + 1
end
let sat_margin_mv = lowest[0]
let sat_margin_low_mv = lowest[1]
let sat_margin_high_mv = lowest[2]
print sat_margin_mv vds_mf_minus_vgs_mn_mv offset_mv loop_current_ua sat_margin_low_mv sat_margin_high_mv
.endc
.end
