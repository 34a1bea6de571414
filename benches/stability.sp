Loop gains of the input loop, both shaper amplifiers, the bias V-to-I loop and both RC-cell servos, at gain code 0
.include $ROOT/benches/testbed.spice
.include $ROOT/build/cells/preamp_loop.spice
.include $ROOT/build/cells/bias_loop.spice
.include $ROOT/build/cells/shaper_fast_loop.spice
.include $ROOT/build/cells/shaper_slow_loop.spice

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
XREF VREF VTH references
VLOW GL 0 0
VHIGH HIGH 0 {vddd}
XCEN HIGH EN_H VDDD VDDA 0 ctl
XCARM HIGH ARM_H VDDD VDDA 0 ctl
VFILS FILS 0 {vddd}
XCFILT FILS FILT_H VDDD VDDA 0 ctl
XCTRK HIGH TRACK_H VDDD VDDA 0 ctl
XCG GL G_H VDDD VDDA 0 ctl

* Every loop is cut open at one net. A probe closes it: a series source VP* for the voltage
* injection and a shunt source IP* for the current injection, each at zero when unused.
XBIAS VREF EN_H FILT_H IBP IBF IBS IBD IBT VREFF VHALF OK VDDA 0 BA BB bias_loop
VPB BB BA dc 0 ac 0
IPB 0 BB dc 0 ac 0

CDET IN 0 20p
XPRE IN G_H G_H G_H G_H IBP FILT_H EN_H IF IS VDDA 0 PB PA preamp_loop
VPP PB PA dc 0 ac 0
IPP 0 PB dc 0 ac 0

XSF IF IBF VREFF FILT_H EN_H FAST VDDA 0 FA FB IFB shaper_fast_loop
VPF FB FA dc 0 ac 0
IPF 0 FB dc 0 ac 0
VPV IFB IF dc 0 ac 0
IPV 0 IFB dc 0 ac 0
XDIS FAST VTH EN_H IBD DISC_H VDDA 0 discri

XSS IS IBS VHALF VREFF FILT_H EN_H SLOW VDDA 0 SA SB ISB shaper_slow_loop
VPS SB SA dc 0 ac 0
IPS 0 SB dc 0 ac 0
VPW ISB IS dc 0 ac 0
IPW 0 ISB dc 0 ac 0
XTH SLOW TRACK_H ARM_H VHALF IBT EN_H OUTQ VDDA 0 trackhold
COUT OUTQ 0 5p

.control
* voltage injection, then current injection, one loop at a time: the amplifier loops, then the
* servos once awake (FILT_H high) and in their wake mode (FILT_H low)
foreach loop pb pp pf ps
  alter v$loop acmag=1
  ac dec 20 10k 3G
  alter v$loop acmag=0
  alter i$loop acmag=1
  ac dec 20 10k 3G
  alter i$loop acmag=0
end
foreach mode 1 0
  if $mode = 0
    alter vfils dc=0
  end
  foreach loop pv pw
    alter v$loop acmag=1
    ac dec 20 100 1G
    alter v$loop acmag=0
    alter i$loop acmag=1
    ac dec 20 100 1G
    alter i$loop acmag=0
  end
end

* wrdata writes the frequencies of the current plot, so each loop's first analysis is set first
setplot ac1
let tv = -ac1.ba/ac1.bb
let ti = ac2.vpb#branch/(1 - ac2.vpb#branch)
wrdata stability_bias.txt tv ti
setplot ac3
let tv = -ac3.pa/ac3.pb
let ti = ac4.vpp#branch/(1 - ac4.vpp#branch)
wrdata stability_input.txt tv ti
setplot ac5
let tv = -ac5.fa/ac5.fb
let ti = ac6.vpf#branch/(1 - ac6.vpf#branch)
wrdata stability_fast.txt tv ti
setplot ac7
let tv = -ac7.sa/ac7.sb
let ti = ac8.vps#branch/(1 - ac8.vps#branch)
wrdata stability_slow.txt tv ti
setplot ac9
let tv = -ac9.if/ac9.ifb
let ti = ac10.vpv#branch/(1 - ac10.vpv#branch)
wrdata stability_fast_servo_hold.txt tv ti
setplot ac11
let tv = -ac11.is/ac11.isb
let ti = ac12.vpw#branch/(1 - ac12.vpw#branch)
wrdata stability_slow_servo_hold.txt tv ti
setplot ac13
let tv = -ac13.if/ac13.ifb
let ti = ac14.vpv#branch/(1 - ac14.vpv#branch)
wrdata stability_fast_servo_wake.txt tv ti
setplot ac15
let tv = -ac15.is/ac15.isb
let ti = ac16.vpw#branch/(1 - ac16.vpw#branch)
wrdata stability_slow_servo_wake.txt tv ti
.endc
.end
