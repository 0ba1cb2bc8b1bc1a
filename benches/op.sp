habrix operating point, block currents and saturation margins under prbs7
.include benches/photodiode.sp
.include benches/fixture.sp
.include build/prbs7.sp
.param code=3
xfixture vdd ibias g1 g0 outp outn fixture code={code}
xphoto anode iin 0 photodiode
xcore iin ibias g1 g0 vop von nbias vdd 0 0 rx_core
xbuffer vop von outp outn nbias vdd 0 buffer

.control
* a failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
option noinit

* block currents at rest
op
let vt_mv = 1000*v(xcore.vt)
let vd_mv = 1000*v(xcore.vd)
let idd_ma = -1000*i(v.xfixture.xsupplies.vsupply)
let i_tia_ua = 1e6*abs(@m.xcore.xtia.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let i_dummy_ua = 1e6*abs(@m.xcore.xdummy.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let i_vga1_ua = 1e6*(@m.xcore.xvga1.xmtp.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga1.xmtn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[id])
let i_vga2_ua = 1e6*(@m.xcore.xvga2.xmtp.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga2.xmtn.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[id])
let i_buffer_ua = 1e6*(@m.xbuffer.xmtp.msky130_fd_pr__nfet_01v8[id] + @m.xbuffer.xmtn.msky130_fd_pr__nfet_01v8[id])
let i_return_ua = 1e6*(abs(@m.xcore.xreturn.xmpb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xreturn.xmpt.msky130_fd_pr__pfet_01v8[id]))
let i_offset_ua = 1e6*(@m.xcore.xoffset.xmt.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoffset.xmr.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoffset.xmt1.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xoffset.xmt2.msky130_fd_pr__nfet_01v8[id])
let int1_out_mv = 1000*v(xcore.xreturn.out)
let int2_out_mv = 1000*v(xcore.xoffset.out)
let out_mv = 500*(v(outp) + v(outn))
let vga1_switch_mv = 1000*max(abs(@m.xcore.xvga1.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]), abs(@m.xcore.xvga1.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]))
let vga2_switch_mv = 1000*max(abs(@m.xcore.xvga2.xmsp.msky130_fd_pr__nfet_01v8_lvt[vds]), abs(@m.xcore.xvga2.xmsn.msky130_fd_pr__nfet_01v8_lvt[vds]))
print vga1_switch_mv vga2_switch_mv
print vt_mv vd_mv idd_ma i_tia_ua i_dummy_ua i_vga1_ua i_vga2_ua i_buffer_ua i_return_ua i_offset_ua int1_out_mv int2_out_mv out_mv
destroy all

* margins over one prbs7 period from the operating point
* each is vds less vdsat, or the distance of an integrator output to the nearer end of its window, at its lowest
save outp outn xcore.vt xcore.xreturn.out xcore.xreturn.r4 xcore.xreturn.sn xcore.xoffset.out xcore.xoffset.sn xcore.xoffset.r4
save @m.xcore.xreturn.xm4.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xoffset.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.xvga1.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga1.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xoffset.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xoffset.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xoffset.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xoffset.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xoffset.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xoffset.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xvga1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xvga1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xvga1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xvga2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xvga2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xvga2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xvga2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xoffset.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xoffset.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xoffset.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xoffset.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xoffset.xms2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xoffset.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xcore.xreturn.xm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xreturn.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xcore.xreturn.xmpt.msky130_fd_pr__pfet_01v8[vds] @m.xcore.xreturn.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xbuffer.xmtp.msky130_fd_pr__nfet_01v8[vds] @m.xbuffer.xmtp.msky130_fd_pr__nfet_01v8[vdsat] @m.xbuffer.xmtn.msky130_fd_pr__nfet_01v8[vds] @m.xbuffer.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 320n

meas tran vt_low min v(xcore.vt)
meas tran vt_high max v(xcore.vt)
let vt_low_mv = 1000*vt_low
let vt_high_mv = 1000*vt_high
print vt_low_mv vt_high_mv
meas tran out_low min v(outn)
meas tran out_high max v(outp)
let out_low_mv = 1000*out_low
let out_high_mv = 1000*out_high
print out_low_mv out_high_mv

* integrator windows, mirror and input device saturated
let int1_low = v(xcore.xreturn.r4) + @m.xcore.xreturn.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let int1_high = v(xcore.xreturn.sn) - abs(@m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let int1_window = 1000*min(v(xcore.xreturn.out) - int1_low, int1_high - v(xcore.xreturn.out))
let int2_low = v(xcore.xoffset.sn) + @m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let int2_high = v(xcore.xoffset.r4) - abs(@m.xcore.xoffset.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let int2_window = 1000*min(v(xcore.xoffset.out) - int2_low, int2_high - v(xcore.xoffset.out))
let int1_window_mv = vecmin(int1_window)
let int2_window_mv = vecmin(int2_window)
print int1_window_mv int2_window_mv

* every tail, pair, follower and steering device
let m = 1e3*(abs(@m.xcore.xvga1.xmtp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga1.xmtp.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga1.xmtn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga1.xmtn.msky130_fd_pr__nfet_01v8[vdsat]))
let vga1_tail_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xvga1.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvga1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvga1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vga1_pair_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xvga2.xmtp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga2.xmtp.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga2.xmtn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga2.xmtn.msky130_fd_pr__nfet_01v8[vdsat]))
let vga2_tail_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]))
let vga1_steered_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]))
let vga2_steered_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xvga2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvga2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xcore.xvga2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvga2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let vga2_pair_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xbuffer.xmtp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuffer.xmtp.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xbuffer.xmtn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuffer.xmtn.msky130_fd_pr__nfet_01v8[vdsat]))
let buffer_tail_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuffer.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuffer.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let buffer_follower_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xreturn.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xreturn.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
let return_tail_mv = vecmin(m)
let m = 1e3*(abs(@m.xcore.xreturn.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xreturn.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xreturn.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let return_pair_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xoffset.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xoffset.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let offset_tail_mv = vecmin(m)
let m = 1e3*(abs(@m.xcore.xoffset.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xoffset.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xoffset.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let offset_pair_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xoffset.xms1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xoffset.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let n = 1e3*(abs(@m.xcore.xoffset.xms2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xoffset.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let steering_pair_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(abs(@m.xcore.xoffset.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xoffset.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
let n = 1e3*(abs(@m.xcore.xoffset.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xoffset.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
let steering_tail_mv = min(vecmin(m), vecmin(n))
print vga1_tail_mv vga1_pair_mv vga2_tail_mv vga2_pair_mv vga1_steered_mv vga2_steered_mv buffer_tail_mv buffer_follower_mv
print return_tail_mv return_pair_mv offset_tail_mv offset_pair_mv steering_pair_mv steering_tail_mv
destroy all

* steered tails at the low setting, where they sink the bleeders: both stages at code 0, vga2 at code 2
save @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vdsat]
alterparam code = 0
reset
tran 10p 320n
let m = 1e3*(@m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga1.xmtpb.msky130_fd_pr__nfet_01v8[vdsat])
let n = 1e3*(@m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga1.xmtnb.msky130_fd_pr__nfet_01v8[vdsat])
let vga1_bleeder_mv = min(vecmin(m), vecmin(n))
let m = 1e3*(@m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vdsat])
let n = 1e3*(@m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vdsat])
let vga2_bleeder_mv = min(vecmin(m), vecmin(n))
print vga1_bleeder_mv vga2_bleeder_mv
destroy all

alterparam code = 2
reset
tran 10p 320n
let m = 1e3*(@m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga2.xmtpb.msky130_fd_pr__nfet_01v8[vdsat])
let n = 1e3*(@m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xvga2.xmtnb.msky130_fd_pr__nfet_01v8[vdsat])
let vga2_bleeder_code2_mv = min(vecmin(m), vecmin(n))
print vga2_bleeder_code2_mv
.endc
.end
