thalpix loop: charge loop at amp/fb idle and with the discharge held on, and the shaper loop
.include fixture.spice

* blocks joined as in the channel, with both loops open and the shaper's reset open
Xcore in amp fb out hit fired rst dis_ctl dis inj vtest_hi vtest_lo vref
+ vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vdd 0 core
Xshaper out sh shaper_fb 0 vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd 0 shaper
Xdisc sh vth hit trim_p trim_n vb_disc vdd 0 disc
Xtrim code0 code1 code2 code3 code4 code5 trim_p trim_n vb_trim vdd 0 trimdac

* Tian's probes: a series voltage (load side positive) and a shunt current at each break
Vcharge fb amp dc 0 ac 1
Icharge 0 fb dc 0 ac 0
Vshaper shaper_fb sh dc 0 ac 0
Ishaper 0 shaper_fb dc 0 ac 0

* The discharge is held through dis, and the threshold stays 72 mV above the rest level.
.param adaptive=0
Vdis dis 0 0
Vrst rst 0 0
Vinj inj 0 0

* AC analyses start from an operating point alone, so the latch is cleared by a nodeset, and
* amp starts at the Krummenacher's balance.
.nodeset v(xcore.xcontrol.q)=0 v(amp)={vref_level} v(fb)={vref_level}

.control
save v(amp) v(fb) v(sh) v(shaper_fb) i(vcharge) i(vshaper) v(vdd)

* charge loop, idle
ac dec 40 1k 10g
let vx1 = v(fb)
let vy1 = v(amp)
alter @vcharge[acmag] = 0
alter @icharge[acmag] = 1
ac dec 40 1k 10g
let idrv2 = -i(vcharge)
wrdata loop_charge.txt ac1.vx1 ac1.vy1 idrv2

* charge loop with the discharge pair on
op
let supply = v(vdd)
alter vdis dc = $&supply
alter @vcharge[acmag] = 1
alter @icharge[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(fb)
let vy1 = v(amp)
alter @vcharge[acmag] = 0
alter @icharge[acmag] = 1
ac dec 40 1k 10g
let idrv2 = -i(vcharge)
wrdata loop_discharge.txt ac3.vx1 ac3.vy1 idrv2

* shaper loop, loaded by the discriminator
alter vdis dc = 0
alter @icharge[acmag] = 0
alter @vshaper[acmag] = 1
ac dec 40 1k 10g
let vx1 = v(shaper_fb)
let vy1 = v(sh)
alter @vshaper[acmag] = 0
alter @ishaper[acmag] = 1
ac dec 40 1k 10g
let idrv2 = -i(vshaper)
wrdata loop_shaper.txt ac5.vx1 ac5.vy1 idrv2
rusage totalcputime
.endc
