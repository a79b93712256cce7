liven-bank hold: input delay against the CLKP insertion delay, far latch, both input edges
.param supply={vdd}
VDD VDD 0 {supply}

* clock through a source resistance
VCLK CLK_SOURCE 0 PULSE(0 {supply} 9.925n 150p 150p 9.85n 20n)
RCLK CLK_SOURCE CLK 50

* inputs launched by kit flops on the same CLK: low up to the edge at 50 ns, high
* from it, low again from the edge at 70 ns
VD D_SOURCE 0 PWL(0 0 39.9n 0 40n {supply} 59.9n {supply} 60n 0)
RDA D_SOURCE D_A 1k
XLAUNCHA CLK D_A 0 0 VDD VDD PIN_A sky130_fd_sc_hd__dfxtp_1
CPINA PIN_A 0 5f
RDWE D_SOURCE D_WE 1k
XLAUNCHWE CLK D_WE 0 0 VDD VDD PIN_WE sky130_fd_sc_hd__dfxtp_1
CPINWE PIN_WE 0 5f

* periphery supply through the header, switched on
XPOWER 0 0 VDDP ISO ISO_B VDD 0 power_switch
CISO ISO 0 13f
CISO_B ISO_B 0 13f

* periphery clock: the sequencer's gate, held open, and the timing block's buffer
XGATE CLK VDD 0 0 VDD VDD CLKP sky130_fd_sc_hd__dlclkp_2
XTIMING CLKP CE_L WE_L WE_LB ISO ISO_B CK PCH_B WLEN VGEN WDEN SAE SAE_B VDDP VDD 0 timing
CPCH_B PCH_B 0 13f
CWDEN WDEN 0 13f
CSAE SAE 0 13f
CSAE_B SAE_B 0 13f

* latch clock line: 13 fF of minimum-width met1 (65 um, 58 ohm), one section for each latch position
* Both measured latches sit at the far end, where CK arrives last.
RCK1 CK CK_1 2.76
CCK1 CK_1 0 0.62f
RCK2 CK_1 CK_2 2.76
CCK2 CK_2 0 0.62f
RCK3 CK_2 CK_3 2.76
CCK3 CK_3 0 0.62f
RCK4 CK_3 CK_4 2.76
CCK4 CK_4 0 0.62f
RCK5 CK_4 CK_5 2.76
CCK5 CK_5 0 0.62f
RCK6 CK_5 CK_6 2.76
CCK6 CK_6 0 0.62f
RCK7 CK_6 CK_7 2.76
CCK7 CK_7 0 0.62f
RCK8 CK_7 CK_8 2.76
CCK8 CK_8 0 0.62f
RCK9 CK_8 CK_9 2.76
CCK9 CK_9 0 0.62f
RCK10 CK_9 CK_10 2.76
CCK10 CK_10 0 0.62f
RCK11 CK_10 CK_11 2.76
CCK11 CK_11 0 0.62f
RCK12 CK_11 CK_12 2.76
CCK12 CK_12 0 0.62f
RCK13 CK_12 CK_13 2.76
CCK13 CK_13 0 0.62f
RCK14 CK_13 CK_14 2.76
CCK14 CK_14 0 0.62f
RCK15 CK_14 CK_15 2.76
CCK15 CK_15 0 0.62f
RCK16 CK_15 CK_16 2.76
CCK16 CK_16 0 0.62f
RCK17 CK_16 CK_17 2.76
CCK17 CK_17 0 0.62f
RCK18 CK_17 CK_18 2.76
CCK18 CK_18 0 0.62f
RCK19 CK_18 CK_19 2.76
CCK19 CK_19 0 0.62f
RCK20 CK_19 CK_20 2.76
CCK20 CK_20 0 0.62f
RCK21 CK_20 CK_FAR 2.76
CCK21 CK_FAR 0 0.62f

* measured latches with the two heaviest loads: A3 into the high predecoder, WE into the timing block
XLATCHA3 PIN_A CK_FAR A3_L A3_LB VDDP VDD 0 input_latch
XLATCHA2 0 CK_1 A2_L A2_LB VDDP VDD 0 input_latch
XPREHIGH A2_L A2_LB A3_L A3_LB PH0 PH1 PH2 PH3 VDDP VDD 0 predecoder
CPH0 PH0 0 13f
CPH1 PH1 0 13f
CPH2 PH2 0 13f
CPH3 PH3 0 13f
XLATCHWE PIN_WE CK_FAR WE_L WE_LB VDDP VDD 0 input_latch
XLATCHCE 0 CK_2 CE_L CE_LB VDDP VDD 0 input_latch

* the other latches on the line
XLATCHA0 0 CK_3 A0_L A0_LB VDDP VDD 0 input_latch
XLATCHA1 0 CK_4 A1_L A1_LB VDDP VDD 0 input_latch
XLATCHD0 0 CK_5 D0_L D0_LB VDDP VDD 0 input_latch
XLATCHD1 0 CK_6 D1_L D1_LB VDDP VDD 0 input_latch
XLATCHD2 0 CK_7 D2_L D2_LB VDDP VDD 0 input_latch
XLATCHD3 0 CK_8 D3_L D3_LB VDDP VDD 0 input_latch
XLATCHD4 0 CK_9 D4_L D4_LB VDDP VDD 0 input_latch
XLATCHD5 0 CK_10 D5_L D5_LB VDDP VDD 0 input_latch
XLATCHD6 0 CK_11 D6_L D6_LB VDDP VDD 0 input_latch
XLATCHD7 0 CK_12 D7_L D7_LB VDDP VDD 0 input_latch
XLATCHD8 0 CK_13 D8_L D8_LB VDDP VDD 0 input_latch
XLATCHD9 0 CK_14 D9_L D9_LB VDDP VDD 0 input_latch
XLATCHD10 0 CK_15 D10_L D10_LB VDDP VDD 0 input_latch
XLATCHD11 0 CK_16 D11_L D11_LB VDDP VDD 0 input_latch
XLATCHD12 0 CK_17 D12_L D12_LB VDDP VDD 0 input_latch
XLATCHD13 0 CK_18 D13_L D13_LB VDDP VDD 0 input_latch
XLATCHD14 0 CK_19 D14_L D14_LB VDDP VDD 0 input_latch
XLATCHD15 0 CK_20 D15_L D15_LB VDDP VDD 0 input_latch

.control
set num_threads=1
save v(vdd) v(clk) v(pin_a) v(pin_we) v(xlatcha3.delay3) v(xlatcha3.ckd) v(a3_l)
+ v(xlatchwe.delay3) v(xlatchwe.ckd) v(we_l)
tran 0.05n 88n
let half = 0.5 * vecmax(v(vdd))

* edge at 50 ns launches a rising input, edge at 70 ns a falling one
meas tran clock_rise when v(clk)=half rise=1 td=49n
meas tran close_a3_rise when v(xlatcha3.ckd)=half rise=1 td=49n
meas tran arrival_a3_rise when v(xlatcha3.delay3)=half cross=1 td=49n
meas tran pin_a3_rise when v(pin_a)=half cross=1 td=49n
meas tran launched_a3_rise find v(pin_a) at=45n
meas tran captured_a3_rise find v(a3_l) at=65n
meas tran close_we_rise when v(xlatchwe.ckd)=half rise=1 td=49n
meas tran arrival_we_rise when v(xlatchwe.delay3)=half cross=1 td=49n
meas tran pin_we_rise when v(pin_we)=half cross=1 td=49n
meas tran launched_we_rise find v(pin_we) at=45n
meas tran captured_we_rise find v(we_l) at=65n
meas tran clock_fall when v(clk)=half rise=1 td=69n
meas tran close_a3_fall when v(xlatcha3.ckd)=half rise=1 td=69n
meas tran arrival_a3_fall when v(xlatcha3.delay3)=half cross=1 td=69n
meas tran pin_a3_fall when v(pin_a)=half cross=1 td=69n
meas tran launched_a3_fall find v(pin_a) at=65n
meas tran captured_a3_fall find v(a3_l) at=85n
meas tran close_we_fall when v(xlatchwe.ckd)=half rise=1 td=69n
meas tran arrival_we_fall when v(xlatchwe.delay3)=half cross=1 td=69n
meas tran pin_we_fall when v(pin_we)=half cross=1 td=69n
meas tran launched_we_fall find v(pin_we) at=65n
meas tran captured_we_fall find v(we_l) at=85n

let hold_a3_rise = (arrival_a3_rise - close_a3_rise) * 1e9
let input_a3_rise = (arrival_a3_rise - pin_a3_rise) * 1e9
let insertion_a3_rise = (close_a3_rise - clock_rise) * 1e9
let over_a3_rise = input_a3_rise - insertion_a3_rise
let errors_a3_rise = abs((captured_a3_rise gt half) - (launched_a3_rise gt half))
let hold_we_rise = (arrival_we_rise - close_we_rise) * 1e9
let input_we_rise = (arrival_we_rise - pin_we_rise) * 1e9
let insertion_we_rise = (close_we_rise - clock_rise) * 1e9
let over_we_rise = input_we_rise - insertion_we_rise
let errors_we_rise = abs((captured_we_rise gt half) - (launched_we_rise gt half))
let hold_a3_fall = (arrival_a3_fall - close_a3_fall) * 1e9
let input_a3_fall = (arrival_a3_fall - pin_a3_fall) * 1e9
let insertion_a3_fall = (close_a3_fall - clock_fall) * 1e9
let over_a3_fall = input_a3_fall - insertion_a3_fall
let errors_a3_fall = abs((captured_a3_fall gt half) - (launched_a3_fall gt half))
let hold_we_fall = (arrival_we_fall - close_we_fall) * 1e9
let input_we_fall = (arrival_we_fall - pin_we_fall) * 1e9
let insertion_we_fall = (close_we_fall - clock_fall) * 1e9
let over_we_fall = input_we_fall - insertion_we_fall
let errors_we_fall = abs((captured_we_fall gt half) - (launched_we_fall gt half))

* worst over both latches and both edges
let delay_over_insertion_ns = over_a3_rise
let hold_margin_ns = hold_a3_rise
let insertion_ns = insertion_a3_rise
let capture_errors = 0
let capture_errors = capture_errors + errors_a3_rise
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
let delay_over_insertion_rise_ns = over_a3_rise
if over_we_rise lt delay_over_insertion_rise_ns
  let delay_over_insertion_rise_ns = over_we_rise
end
let delay_over_insertion_fall_ns = over_a3_fall
if over_we_fall lt delay_over_insertion_fall_ns
  let delay_over_insertion_fall_ns = over_we_fall
end
print delay_over_insertion_ns capture_errors hold_margin_ns insertion_ns
print delay_over_insertion_rise_ns delay_over_insertion_fall_ns
rusage time
.endc
.end
