liven-bank hold: input delay against the CLKP insertion delay
.param supply={vdd}
VDD VDD 0 {supply}

* clock and one input, launched by a kit flop on the same CLK
VCLK CLK_SOURCE 0 PULSE(0 {supply} 9.925n 150p 150p 9.85n 20n)
RCLK CLK_SOURCE CLK 50
VD D_SOURCE 0 PULSE(0 {supply} 0 100p 100p 19.9n 40n)
RD D_SOURCE D_D 1k
XLAUNCH CLK D_D 0 0 VDD VDD PIN sky130_fd_sc_hd__dfxtp_1
CPIN PIN 0 5f

* periphery clock path: the sequencer's gate, held open, and the timing block's buffer
XGATE CLK VDD 0 0 VDD VDD CLKP sky130_fd_sc_hd__dlclkp_2
XTIMING CLKP 0 0 VDD 0 VDD CK PCH_B WLEN VGEN WDEN SAE SAE_B VDD VDD 0 timing
CCK CK 0 13f

* the measured latch and the other 21 on the clock line
XLATCH0 PIN CK DL0 DLB0 VDD VDD 0 input_latch
XLATCH1 0 CK DL1 DLB1 VDD VDD 0 input_latch
XLATCH2 0 CK DL2 DLB2 VDD VDD 0 input_latch
XLATCH3 0 CK DL3 DLB3 VDD VDD 0 input_latch
XLATCH4 0 CK DL4 DLB4 VDD VDD 0 input_latch
XLATCH5 0 CK DL5 DLB5 VDD VDD 0 input_latch
XLATCH6 0 CK DL6 DLB6 VDD VDD 0 input_latch
XLATCH7 0 CK DL7 DLB7 VDD VDD 0 input_latch
XLATCH8 0 CK DL8 DLB8 VDD VDD 0 input_latch
XLATCH9 0 CK DL9 DLB9 VDD VDD 0 input_latch
XLATCH10 0 CK DL10 DLB10 VDD VDD 0 input_latch
XLATCH11 0 CK DL11 DLB11 VDD VDD 0 input_latch
XLATCH12 0 CK DL12 DLB12 VDD VDD 0 input_latch
XLATCH13 0 CK DL13 DLB13 VDD VDD 0 input_latch
XLATCH14 0 CK DL14 DLB14 VDD VDD 0 input_latch
XLATCH15 0 CK DL15 DLB15 VDD VDD 0 input_latch
XLATCH16 0 CK DL16 DLB16 VDD VDD 0 input_latch
XLATCH17 0 CK DL17 DLB17 VDD VDD 0 input_latch
XLATCH18 0 CK DL18 DLB18 VDD VDD 0 input_latch
XLATCH19 0 CK DL19 DLB19 VDD VDD 0 input_latch
XLATCH20 0 CK DL20 DLB20 VDD VDD 0 input_latch
XLATCH21 0 CK DL21 DLB21 VDD VDD 0 input_latch

.control
set num_threads=1
save v(vdd) v(clk) v(pin) v(xlatch0.delay3) v(xlatch0.ckd) v(dl0)
tran 0.1n 70n
let half = 0.5 * vecmax(v(vdd))
meas tran master_close when v(xlatch0.ckd)=half rise=1 td=49n
meas tran data_arrival when v(xlatch0.delay3)=half cross=1 td=49n
meas tran pin_change when v(pin)=half cross=1 td=49n
meas tran clock_edge when v(clk)=half rise=1 td=49n
meas tran captured find v(dl0) at=65n
meas tran launched find v(pin) at=45n
let hold_margin_ns = (data_arrival - master_close) * 1e9
let input_delay_ns = (data_arrival - pin_change) * 1e9
let insertion_ns = (master_close - clock_edge) * 1e9
let delay_over_insertion_ns = input_delay_ns - insertion_ns
let capture_errors = abs((captured gt half) - (launched gt half))
print hold_margin_ns delay_over_insertion_ns input_delay_ns insertion_ns capture_errors
.endc
.end
