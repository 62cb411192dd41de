* power_switches: on-resistance, off current and drive of the deep-sleep switches

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* awake to 300 ns, asleep to 1.3 us, awake again
vsleep sleep_source 0 pwl(0 0 300n 0 300.2n {vddh} 1300n {vddh} 1300.2n 0)
rsleep sleep_source sleep 500
vclk clk_source 0 0
rclk clk_source clk 500
xsleep sleep clk 0 0 power_on power_off isolate_b pre park vddh 0 sleep_control

* the vdd switch and one vddh group
xswitch_vdd power_on power_off vdd vdd_sw 0 vdd_switch
xswitch_vddh power_off vddh vddh_sw 0 vddh_switch

* Each rail is held 10 mV below its supply while awake, for the on-resistance, and at 0 while
* asleep, the most voltage the off switch can see.
vrail_vdd vdd_sw 0 pwl(0 {vdd-0.01} 300n {vdd-0.01} 310n 0 1300n 0 1310n {vdd-0.01})
vrail_vddh vddh_sw 0 pwl(0 {vddh-0.01} 300n {vddh-0.01} 310n 0 1300n 0 1310n {vddh-0.01})

* The off currents are picoamperes, so gmin and abstol sit far below them.
.options gmin=1e-18 abstol=1e-18
.tran 0.5n 1600n

* on-resistance
.meas tran i_vdd_on avg i(vrail_vdd) from=200n to=290n
.meas tran i_vddh_on avg i(vrail_vddh) from=200n to=290n
.meas tran r_vdd_switch_ohm param='0.01/abs(i_vdd_on)'
.meas tran r_vddh_switch_ohm param='0.01/abs(i_vddh_on)'

* off current into the collapsed rail
.meas tran i_vdd_off avg i(vrail_vdd) from=1100n to=1290n
.meas tran i_vddh_off avg i(vrail_vddh) from=1100n to=1290n
.meas tran i_vdd_switch_off_pa param='1e12*abs(i_vdd_off)'
.meas tran i_vddh_switch_off_pa param='1e12*abs(i_vddh_off)'

* gate drive levels, and how fast it turns each switch back on
.meas tran power_on_awake_v find v(power_on) at=290n
.meas tran power_on_asleep_v find v(power_on) at=1290n
.meas tran power_off_awake_v find v(power_off) at=290n
.meas tran power_off_asleep_v find v(power_off) at=1290n
.meas tran isolate_b_asleep_v find v(isolate_b) at=1290n
.meas tran park_asleep_v find v(park) at=1290n
.meas tran t_power_on trig v(sleep) val={vddh/2} fall=1 targ v(power_on) val={0.9*vddh} rise=1
.meas tran t_power_off trig v(sleep) val={vddh/2} fall=1 targ v(power_off) val={0.1*vddh} fall=1
.meas tran t_power_on_ns param='1e9*t_power_on'
.meas tran t_power_off_ns param='1e9*t_power_off'

.end
