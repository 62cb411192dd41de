* dout_clamp: a level shifter holding 1 on its switched rails, then deep sleep clamping dout low

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* awake to 1 us, asleep to 3 us
vsleep sleep_source 0 pwl(0 0 1u 0 1.0002u {vddh})
rsleep sleep_source sleep 500
vclk clk_source 0 0
rclk clk_source clk 500
xsleep sleep clk 0 0 power_on power_off isolate_b pre park vddh 0 sleep_control
xswitch_vdd power_on power_off vdd vdd_sw 0 vdd_switch
xswitch_read power_off vddh vddh_sw 0 vddh_switch

* a latch that reads a 1 (its read bitline high) at 200 ns, then the shifter it drives, and the
* read bitline parked after the read
vrbl rbl 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vstrobe strobe_source 0 pwl(0 0 200n 0 200.3n {vdd} 250n {vdd} 250.3n 0)
rstrobe strobe_source strobe 1k
xlatch rbl strobe q vdd_sw 0 sense_latch
xshift q dout power_off vdd_sw vddh_sw 0 level_shifter
cload_dout dout 0 10f

.options gmin=1e-15 abstol=1e-14
.tran 1n 3u 0 10n

.meas tran dout_awake_v find v(dout) at=0.99u
.meas tran dout_sleep find v(dout) at=2u
.meas tran dout_sleep_late find v(dout) at=3u
.meas tran v_dout_sleep_mv param='1e3*max(dout_sleep, dout_sleep_late)'
.meas tran vdd_sw_sleep find v(vdd_sw) at=3u
.meas tran vddh_sw_sleep find v(vddh_sw) at=3u
.meas tran vdd_sw_sleep_mv param='1e3*vdd_sw_sleep'
.meas tran vddh_sw_sleep_mv param='1e3*vddh_sw_sleep'
.meas tran t_clamp trig v(sleep) val={vddh/2} rise=1 targ v(dout) val={0.1*vddh} fall=1
.meas tran t_clamp_ns param='1e9*t_clamp'

.end
