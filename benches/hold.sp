liven-bank hold: input delay against the clock insertion delay at the far latch of each clock line and at both clock gates, both input edges
.include $ROOT/build/rtl/sequencer.spice

.param supply={vdd}
VDD VDD 0 {supply}

* clock through a source resistance
VCLK CLK_SOURCE 0 PULSE(0 {supply} 9.925n 150p 150p 9.85n 20n)
RCLK CLK_SOURCE CLK 50

* sequencer out of reset, READY from edge 3 (70 ns), so that CLKP and CLKW run from edge 4
VRST RST_N 0 PWL(0 0 5n 0 5.1n {supply})
XSEQUENCER CLK RST_N 0 CE WE CLKP CLKW READY ISO_SEQ PWR_B CLKP_B CLKW_B VDD 0 sequencer

* inputs launched by kit flops on the same CLK, each flop's D set mid-cycle
* edge        4     5     6     7     8
* A3, D15     rise  fall
* WE                      rise  fall
* CE                            fall  rise
VA A_SOURCE 0 PWL(0 0 79.9n 0 80n {supply} 99.9n {supply} 100n 0)
RA A_SOURCE A_D 1k
XLAUNCHA CLK A_D 0 0 VDD VDD PIN_A sky130_fd_sc_hd__dfxtp_1
CPINA PIN_A 0 5f
VD D_SOURCE 0 PWL(0 0 79.9n 0 80n {supply} 99.9n {supply} 100n 0)
RD D_SOURCE D_D 1k
XLAUNCHD CLK D_D 0 0 VDD VDD PIN_D sky130_fd_sc_hd__dfxtp_1
CPIND PIN_D 0 5f
VWE WE_SOURCE 0 PWL(0 {supply} 99.9n {supply} 100n 0 119.9n 0 120n {supply} 139.9n {supply} 140n 0)
RWE WE_SOURCE WE_D 1k
XLAUNCHWE CLK WE_D 0 0 VDD VDD WE sky130_fd_sc_hd__dfxtp_1
CPINWE WE 0 5f
VCE CE_SOURCE 0 PWL(0 {supply} 139.9n {supply} 140n 0 159.9n 0 160n {supply})
RCE CE_SOURCE CE_D 1k
XLAUNCHCE CLK CE_D 0 0 VDD VDD CE sky130_fd_sc_hd__dfxtp_1
CPINCE CE 0 5f

* periphery supply through the header, switched on
XPOWER 0 0 VDDP ISO ISO_B VDD 0 power_switch
CISO ISO 0 13f
CISO_B ISO_B 0 13f

* timing block on CLKP, its enable tied high as in the macro
XTIMING CLKP VDDP WE_L WE_LB ISO ISO_B CK PCH_B WLEN VGEN WDEN SAE SAE_B VDDP VDD 0 timing
CPCH_B PCH_B 0 13f
CWDEN WDEN 0 13f
CSAE SAE 0 13f
CSAE_B SAE_B 0 13f

* latch clock lines and their inverses as in the macro, 2.7 ohm and 0.6 fF a latch; A3 and D15 sit at the
* far ends
RCLKP_WE CLKP CLKP_WE 2.7
CCLKP_WE CLKP_WE 0 0.6f
RCLKP_A0 CLKP_WE CLKP_A0 2.7
CCLKP_A0 CLKP_A0 0 0.6f
RCLKP_A1 CLKP_A0 CLKP_A1 2.7
CCLKP_A1 CLKP_A1 0 0.6f
RCLKP_A2 CLKP_A1 CLKP_A2 2.7
CCLKP_A2 CLKP_A2 0 0.6f
RCLKP_A3 CLKP_A2 CLKP_A3 2.7
CCLKP_A3 CLKP_A3 0 0.6f
RCLKP_B_WE CLKP_B CLKP_B_WE 2.7
CCLKP_B_WE CLKP_B_WE 0 0.6f
RCLKP_B_A0 CLKP_B_WE CLKP_B_A0 2.7
CCLKP_B_A0 CLKP_B_A0 0 0.6f
RCLKP_B_A1 CLKP_B_A0 CLKP_B_A1 2.7
CCLKP_B_A1 CLKP_B_A1 0 0.6f
RCLKP_B_A2 CLKP_B_A1 CLKP_B_A2 2.7
CCLKP_B_A2 CLKP_B_A2 0 0.6f
RCLKP_B_A3 CLKP_B_A2 CLKP_B_A3 2.7
CCLKP_B_A3 CLKP_B_A3 0 0.6f
RCLKW_D0 CLKW CLKW_D0 2.7
CCLKW_D0 CLKW_D0 0 0.6f
RCLKW_D1 CLKW_D0 CLKW_D1 2.7
CCLKW_D1 CLKW_D1 0 0.6f
RCLKW_D2 CLKW_D1 CLKW_D2 2.7
CCLKW_D2 CLKW_D2 0 0.6f
RCLKW_D3 CLKW_D2 CLKW_D3 2.7
CCLKW_D3 CLKW_D3 0 0.6f
RCLKW_D4 CLKW_D3 CLKW_D4 2.7
CCLKW_D4 CLKW_D4 0 0.6f
RCLKW_D5 CLKW_D4 CLKW_D5 2.7
CCLKW_D5 CLKW_D5 0 0.6f
RCLKW_D6 CLKW_D5 CLKW_D6 2.7
CCLKW_D6 CLKW_D6 0 0.6f
RCLKW_D7 CLKW_D6 CLKW_D7 2.7
CCLKW_D7 CLKW_D7 0 0.6f
RCLKW_D8 CLKW_D7 CLKW_D8 2.7
CCLKW_D8 CLKW_D8 0 0.6f
RCLKW_D9 CLKW_D8 CLKW_D9 2.7
CCLKW_D9 CLKW_D9 0 0.6f
RCLKW_D10 CLKW_D9 CLKW_D10 2.7
CCLKW_D10 CLKW_D10 0 0.6f
RCLKW_D11 CLKW_D10 CLKW_D11 2.7
CCLKW_D11 CLKW_D11 0 0.6f
RCLKW_D12 CLKW_D11 CLKW_D12 2.7
CCLKW_D12 CLKW_D12 0 0.6f
RCLKW_D13 CLKW_D12 CLKW_D13 2.7
CCLKW_D13 CLKW_D13 0 0.6f
RCLKW_D14 CLKW_D13 CLKW_D14 2.7
CCLKW_D14 CLKW_D14 0 0.6f
RCLKW_D15 CLKW_D14 CLKW_D15 2.7
CCLKW_D15 CLKW_D15 0 0.6f
RCLKW_B_D0 CLKW_B CLKW_B_D0 2.7
CCLKW_B_D0 CLKW_B_D0 0 0.6f
RCLKW_B_D1 CLKW_B_D0 CLKW_B_D1 2.7
CCLKW_B_D1 CLKW_B_D1 0 0.6f
RCLKW_B_D2 CLKW_B_D1 CLKW_B_D2 2.7
CCLKW_B_D2 CLKW_B_D2 0 0.6f
RCLKW_B_D3 CLKW_B_D2 CLKW_B_D3 2.7
CCLKW_B_D3 CLKW_B_D3 0 0.6f
RCLKW_B_D4 CLKW_B_D3 CLKW_B_D4 2.7
CCLKW_B_D4 CLKW_B_D4 0 0.6f
RCLKW_B_D5 CLKW_B_D4 CLKW_B_D5 2.7
CCLKW_B_D5 CLKW_B_D5 0 0.6f
RCLKW_B_D6 CLKW_B_D5 CLKW_B_D6 2.7
CCLKW_B_D6 CLKW_B_D6 0 0.6f
RCLKW_B_D7 CLKW_B_D6 CLKW_B_D7 2.7
CCLKW_B_D7 CLKW_B_D7 0 0.6f
RCLKW_B_D8 CLKW_B_D7 CLKW_B_D8 2.7
CCLKW_B_D8 CLKW_B_D8 0 0.6f
RCLKW_B_D9 CLKW_B_D8 CLKW_B_D9 2.7
CCLKW_B_D9 CLKW_B_D9 0 0.6f
RCLKW_B_D10 CLKW_B_D9 CLKW_B_D10 2.7
CCLKW_B_D10 CLKW_B_D10 0 0.6f
RCLKW_B_D11 CLKW_B_D10 CLKW_B_D11 2.7
CCLKW_B_D11 CLKW_B_D11 0 0.6f
RCLKW_B_D12 CLKW_B_D11 CLKW_B_D12 2.7
CCLKW_B_D12 CLKW_B_D12 0 0.6f
RCLKW_B_D13 CLKW_B_D12 CLKW_B_D13 2.7
CCLKW_B_D13 CLKW_B_D13 0 0.6f
RCLKW_B_D14 CLKW_B_D13 CLKW_B_D14 2.7
CCLKW_B_D14 CLKW_B_D14 0 0.6f
RCLKW_B_D15 CLKW_B_D14 CLKW_B_D15 2.7
CCLKW_B_D15 CLKW_B_D15 0 0.6f

* measured latches: WE into the timing block, A3 into the high predecoder, D15 into a write driver
XLATCHWE WE CLKP_WE CLKP_B_WE WE_L WE_LB VDDP VDD 0 input_latch
XLATCHA3 PIN_A CLKP_A3 CLKP_B_A3 A3_L A3_LB VDDP VDD 0 input_latch
XLATCHA2 0 CLKP_A2 CLKP_B_A2 A2_L A2_LB VDDP VDD 0 input_latch
XPREHIGH A2_L A2_LB A3_L A3_LB PH0 PH1 PH2 PH3 VDDP VDD 0 predecoder
CPH0 PH0 0 13f
CPH1 PH1 0 13f
CPH2 PH2 0 13f
CPH3 PH3 0 13f
XLATCHD15 PIN_D CLKW_D15 CLKW_B_D15 D15_L D15_LB VDDP VDD 0 input_latch
XWRITE15 BL15 D15_L WDEN ISO_B VDDP VDD 0 write_driver
CBL15 BL15 0 70f

* the other latches on the lines
XLATCHA0 0 CLKP_A0 CLKP_B_A0 A0_L A0_LB VDDP VDD 0 input_latch
XLATCHA1 0 CLKP_A1 CLKP_B_A1 A1_L A1_LB VDDP VDD 0 input_latch
XLATCHD0 0 CLKW_D0 CLKW_B_D0 D0_L D0_LB VDDP VDD 0 input_latch
XLATCHD1 0 CLKW_D1 CLKW_B_D1 D1_L D1_LB VDDP VDD 0 input_latch
XLATCHD2 0 CLKW_D2 CLKW_B_D2 D2_L D2_LB VDDP VDD 0 input_latch
XLATCHD3 0 CLKW_D3 CLKW_B_D3 D3_L D3_LB VDDP VDD 0 input_latch
XLATCHD4 0 CLKW_D4 CLKW_B_D4 D4_L D4_LB VDDP VDD 0 input_latch
XLATCHD5 0 CLKW_D5 CLKW_B_D5 D5_L D5_LB VDDP VDD 0 input_latch
XLATCHD6 0 CLKW_D6 CLKW_B_D6 D6_L D6_LB VDDP VDD 0 input_latch
XLATCHD7 0 CLKW_D7 CLKW_B_D7 D7_L D7_LB VDDP VDD 0 input_latch
XLATCHD8 0 CLKW_D8 CLKW_B_D8 D8_L D8_LB VDDP VDD 0 input_latch
XLATCHD9 0 CLKW_D9 CLKW_B_D9 D9_L D9_LB VDDP VDD 0 input_latch
XLATCHD10 0 CLKW_D10 CLKW_B_D10 D10_L D10_LB VDDP VDD 0 input_latch
XLATCHD11 0 CLKW_D11 CLKW_B_D11 D11_L D11_LB VDDP VDD 0 input_latch
XLATCHD12 0 CLKW_D12 CLKW_B_D12 D12_L D12_LB VDDP VDD 0 input_latch
XLATCHD13 0 CLKW_D13 CLKW_B_D13 D13_L D13_LB VDDP VDD 0 input_latch
XLATCHD14 0 CLKW_D14 CLKW_B_D14 D14_L D14_LB VDDP VDD 0 input_latch

.control
set num_threads=1
save v(a3_l) v(ce) v(clk) v(clkp) v(clkw) v(d15_l) v(pin_a) v(pin_d) v(vdd) v(we) v(we_l)
+ v(clkp_a3) v(clkp_b_a3) v(xlatcha3.delay) v(clkw_d15) v(clkw_b_d15) v(xlatchd15.delay) v(clkp_we) v(clkp_b_we)
+ v(xlatchwe.delay) v(xsequencer.access_enable) v(xsequencer.write_enable)
+ v(xsequencer.xdata_gate.a_193_47#) v(xsequencer.xperiphery_gate.a_193_47#)
tran 0.05n 178n
let half = 0.5 * vecmax(v(vdd))

* latches: the input at the master against the later of CK's rise and CKB's fall, which close it
meas tran clock_a3_rise when v(clk)=half rise=1 td=89n
meas tran close_a3_rise when v(clkp_a3)=half rise=1 td=89n
meas tran close_a3_rise_b when v(clkp_b_a3)=half fall=1 td=89n
if close_a3_rise_b gt close_a3_rise
  let close_a3_rise = close_a3_rise_b
end
meas tran arrival_a3_rise when v(xlatcha3.delay)=half cross=1 td=89n
meas tran pin_a3_rise when v(pin_a)=half cross=1 td=89n
meas tran launched_a3_rise find v(pin_a) at=85n
meas tran captured_a3_rise find v(a3_l) at=105n
let hold_a3_rise = (arrival_a3_rise - close_a3_rise) * 1e9
let over_a3_rise = (arrival_a3_rise - pin_a3_rise - close_a3_rise + clock_a3_rise) * 1e9
let insertion_a3_rise = (close_a3_rise - clock_a3_rise) * 1e9
let errors_a3_rise = abs((captured_a3_rise gt half) - (launched_a3_rise gt half))
meas tran clock_a3_fall when v(clk)=half rise=1 td=109n
meas tran close_a3_fall when v(clkp_a3)=half rise=1 td=109n
meas tran close_a3_fall_b when v(clkp_b_a3)=half fall=1 td=109n
if close_a3_fall_b gt close_a3_fall
  let close_a3_fall = close_a3_fall_b
end
meas tran arrival_a3_fall when v(xlatcha3.delay)=half cross=1 td=109n
meas tran pin_a3_fall when v(pin_a)=half cross=1 td=109n
meas tran launched_a3_fall find v(pin_a) at=105n
meas tran captured_a3_fall find v(a3_l) at=125n
let hold_a3_fall = (arrival_a3_fall - close_a3_fall) * 1e9
let over_a3_fall = (arrival_a3_fall - pin_a3_fall - close_a3_fall + clock_a3_fall) * 1e9
let insertion_a3_fall = (close_a3_fall - clock_a3_fall) * 1e9
let errors_a3_fall = abs((captured_a3_fall gt half) - (launched_a3_fall gt half))
meas tran clock_d15_rise when v(clk)=half rise=1 td=89n
meas tran close_d15_rise when v(clkw_d15)=half rise=1 td=89n
meas tran close_d15_rise_b when v(clkw_b_d15)=half fall=1 td=89n
if close_d15_rise_b gt close_d15_rise
  let close_d15_rise = close_d15_rise_b
end
meas tran arrival_d15_rise when v(xlatchd15.delay)=half cross=1 td=89n
meas tran pin_d15_rise when v(pin_d)=half cross=1 td=89n
meas tran launched_d15_rise find v(pin_d) at=85n
meas tran captured_d15_rise find v(d15_l) at=105n
let hold_d15_rise = (arrival_d15_rise - close_d15_rise) * 1e9
let over_d15_rise = (arrival_d15_rise - pin_d15_rise - close_d15_rise + clock_d15_rise) * 1e9
let insertion_d15_rise = (close_d15_rise - clock_d15_rise) * 1e9
let errors_d15_rise = abs((captured_d15_rise gt half) - (launched_d15_rise gt half))
meas tran clock_d15_fall when v(clk)=half rise=1 td=109n
meas tran close_d15_fall when v(clkw_d15)=half rise=1 td=109n
meas tran close_d15_fall_b when v(clkw_b_d15)=half fall=1 td=109n
if close_d15_fall_b gt close_d15_fall
  let close_d15_fall = close_d15_fall_b
end
meas tran arrival_d15_fall when v(xlatchd15.delay)=half cross=1 td=109n
meas tran pin_d15_fall when v(pin_d)=half cross=1 td=109n
meas tran launched_d15_fall find v(pin_d) at=105n
meas tran captured_d15_fall find v(d15_l) at=125n
let hold_d15_fall = (arrival_d15_fall - close_d15_fall) * 1e9
let over_d15_fall = (arrival_d15_fall - pin_d15_fall - close_d15_fall + clock_d15_fall) * 1e9
let insertion_d15_fall = (close_d15_fall - clock_d15_fall) * 1e9
let errors_d15_fall = abs((captured_d15_fall gt half) - (launched_d15_fall gt half))
meas tran clock_we_rise when v(clk)=half rise=1 td=129n
meas tran close_we_rise when v(clkp_we)=half rise=1 td=129n
meas tran close_we_rise_b when v(clkp_b_we)=half fall=1 td=129n
if close_we_rise_b gt close_we_rise
  let close_we_rise = close_we_rise_b
end
meas tran arrival_we_rise when v(xlatchwe.delay)=half cross=1 td=129n
meas tran pin_we_rise when v(we)=half cross=1 td=129n
meas tran launched_we_rise find v(we) at=125n
meas tran captured_we_rise find v(we_l) at=145n
let hold_we_rise = (arrival_we_rise - close_we_rise) * 1e9
let over_we_rise = (arrival_we_rise - pin_we_rise - close_we_rise + clock_we_rise) * 1e9
let insertion_we_rise = (close_we_rise - clock_we_rise) * 1e9
let errors_we_rise = abs((captured_we_rise gt half) - (launched_we_rise gt half))
meas tran clock_we_fall when v(clk)=half rise=1 td=149n
meas tran close_we_fall when v(clkp_we)=half rise=1 td=149n
meas tran close_we_fall_b when v(clkp_b_we)=half fall=1 td=149n
if close_we_fall_b gt close_we_fall
  let close_we_fall = close_we_fall_b
end
meas tran arrival_we_fall when v(xlatchwe.delay)=half cross=1 td=149n
meas tran pin_we_fall when v(we)=half cross=1 td=149n
meas tran launched_we_fall find v(we) at=145n
meas tran captured_we_fall find v(we_l) at=165n
let hold_we_fall = (arrival_we_fall - close_we_fall) * 1e9
let over_we_fall = (arrival_we_fall - pin_we_fall - close_we_fall + clock_we_fall) * 1e9
let insertion_we_fall = (close_we_fall - clock_we_fall) * 1e9
let errors_we_fall = abs((captured_we_fall gt half) - (launched_we_fall gt half))

* clock gates: the enable at the gate's latch against the clock that closes it, and the gated pulse
meas tran clock_ce_fall when v(clk)=half rise=1 td=149n
meas tran close_ce_fall when v(xsequencer.xperiphery_gate.a_193_47#)=half rise=1 td=149n
meas tran arrival_ce_fall when v(xsequencer.access_enable)=half cross=1 td=149n
meas tran pin_ce_fall when v(ce)=half cross=1 td=149n
meas tran pulse_ce_fall max v(clkp) from=149n to=155n
let hold_ce_fall = (arrival_ce_fall - close_ce_fall) * 1e9
let over_ce_fall = (arrival_ce_fall - pin_ce_fall - close_ce_fall + clock_ce_fall) * 1e9
let insertion_ce_fall = (close_ce_fall - clock_ce_fall) * 1e9
let errors_ce_fall = abs((pulse_ce_fall gt half) - 1)
meas tran clock_ce_rise when v(clk)=half rise=1 td=169n
meas tran close_ce_rise when v(xsequencer.xperiphery_gate.a_193_47#)=half rise=1 td=169n
meas tran arrival_ce_rise when v(xsequencer.access_enable)=half cross=1 td=169n
meas tran pin_ce_rise when v(ce)=half cross=1 td=169n
meas tran pulse_ce_rise max v(clkp) from=169n to=175n
let hold_ce_rise = (arrival_ce_rise - close_ce_rise) * 1e9
let over_ce_rise = (arrival_ce_rise - pin_ce_rise - close_ce_rise + clock_ce_rise) * 1e9
let insertion_ce_rise = (close_ce_rise - clock_ce_rise) * 1e9
let errors_ce_rise = abs((pulse_ce_rise gt half) - 0)
meas tran clock_wegate_rise when v(clk)=half rise=1 td=129n
meas tran close_wegate_rise when v(xsequencer.xdata_gate.a_193_47#)=half rise=1 td=129n
meas tran arrival_wegate_rise when v(xsequencer.write_enable)=half cross=1 td=129n
meas tran pin_wegate_rise when v(we)=half cross=1 td=129n
meas tran pulse_wegate_rise max v(clkw) from=129n to=135n
let hold_wegate_rise = (arrival_wegate_rise - close_wegate_rise) * 1e9
let over_wegate_rise = (arrival_wegate_rise - pin_wegate_rise - close_wegate_rise + clock_wegate_rise) * 1e9
let insertion_wegate_rise = (close_wegate_rise - clock_wegate_rise) * 1e9
let errors_wegate_rise = abs((pulse_wegate_rise gt half) - 0)
meas tran clock_wegate_fall when v(clk)=half rise=1 td=149n
meas tran close_wegate_fall when v(xsequencer.xdata_gate.a_193_47#)=half rise=1 td=149n
meas tran arrival_wegate_fall when v(xsequencer.write_enable)=half cross=1 td=149n
meas tran pin_wegate_fall when v(we)=half cross=1 td=149n
meas tran pulse_wegate_fall max v(clkw) from=149n to=155n
let hold_wegate_fall = (arrival_wegate_fall - close_wegate_fall) * 1e9
let over_wegate_fall = (arrival_wegate_fall - pin_wegate_fall - close_wegate_fall + clock_wegate_fall) * 1e9
let insertion_wegate_fall = (close_wegate_fall - clock_wegate_fall) * 1e9
let errors_wegate_fall = abs((pulse_wegate_fall gt half) - 1)

* worst over every latch, gate and edge
let delay_over_insertion_ns = over_a3_rise
let hold_margin_ns = hold_a3_rise
let insertion_ns = insertion_a3_rise
let capture_errors = errors_a3_rise
if over_a3_fall lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_a3_fall
end
if hold_a3_fall lt hold_margin_ns
  let hold_margin_ns = hold_a3_fall
end
if insertion_a3_fall gt insertion_ns
  let insertion_ns = insertion_a3_fall
end
let capture_errors = capture_errors + errors_a3_fall
if over_d15_rise lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_d15_rise
end
if hold_d15_rise lt hold_margin_ns
  let hold_margin_ns = hold_d15_rise
end
if insertion_d15_rise gt insertion_ns
  let insertion_ns = insertion_d15_rise
end
let capture_errors = capture_errors + errors_d15_rise
if over_d15_fall lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_d15_fall
end
if hold_d15_fall lt hold_margin_ns
  let hold_margin_ns = hold_d15_fall
end
if insertion_d15_fall gt insertion_ns
  let insertion_ns = insertion_d15_fall
end
let capture_errors = capture_errors + errors_d15_fall
if over_we_rise lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_we_rise
end
if hold_we_rise lt hold_margin_ns
  let hold_margin_ns = hold_we_rise
end
if insertion_we_rise gt insertion_ns
  let insertion_ns = insertion_we_rise
end
let capture_errors = capture_errors + errors_we_rise
if over_we_fall lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_we_fall
end
if hold_we_fall lt hold_margin_ns
  let hold_margin_ns = hold_we_fall
end
if insertion_we_fall gt insertion_ns
  let insertion_ns = insertion_we_fall
end
let capture_errors = capture_errors + errors_we_fall
if over_ce_fall lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_ce_fall
end
if hold_ce_fall lt hold_margin_ns
  let hold_margin_ns = hold_ce_fall
end
if insertion_ce_fall gt insertion_ns
  let insertion_ns = insertion_ce_fall
end
let capture_errors = capture_errors + errors_ce_fall
if over_ce_rise lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_ce_rise
end
if hold_ce_rise lt hold_margin_ns
  let hold_margin_ns = hold_ce_rise
end
if insertion_ce_rise gt insertion_ns
  let insertion_ns = insertion_ce_rise
end
let capture_errors = capture_errors + errors_ce_rise
if over_wegate_rise lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_wegate_rise
end
if hold_wegate_rise lt hold_margin_ns
  let hold_margin_ns = hold_wegate_rise
end
if insertion_wegate_rise gt insertion_ns
  let insertion_ns = insertion_wegate_rise
end
let capture_errors = capture_errors + errors_wegate_rise
if over_wegate_fall lt delay_over_insertion_ns
  let delay_over_insertion_ns = over_wegate_fall
end
if hold_wegate_fall lt hold_margin_ns
  let hold_margin_ns = hold_wegate_fall
end
if insertion_wegate_fall gt insertion_ns
  let insertion_ns = insertion_wegate_fall
end
let capture_errors = capture_errors + errors_wegate_fall
print delay_over_insertion_ns capture_errors hold_margin_ns insertion_ns
print over_a3_rise over_a3_fall over_d15_rise over_d15_fall over_we_rise
print over_we_fall over_ce_fall over_ce_rise over_wegate_rise over_wegate_fall
rusage time
.endc
.end
