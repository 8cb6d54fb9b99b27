* Register bus with a fixed read value and no register block behind it

.include txpll_model.inc

* Host sources, answered by the program and loaded by the bus
VHRST host_rst_n 0 dc 0 external
VHWRITE host_write 0 dc 0 external
VHA0 host_a0 0 dc 0 external
RHRST host_rst_n 0 1k
RHWRITE host_write 0 1k
RHA0 host_a0 0 1k

* Reference and CTRL_CLK at half its rate
VREF refck 0 pulse(0 {vdd} {ref_delay} 10p 10p {0.5/fref - 10p} {1/fref})
VCLK host_clk 0 pulse(0 1 {ref_delay} 10p 10p {1/fref - 10p} {2/fref})

* Read data and loop state
VRD7 rd7 0 {read_b7}
VRD6 rd6 0 {read_b6}
VRD5 rd5 0 {read_b5}
VRD4 rd4 0 {read_b4}
VRD3 rd3 0 {read_b3}
VRD2 rd2 0 {read_b2}
VRD1 rd1 0 {read_b1}
VRD0 rd0 0 {read_b0}
VLOCK lock 0 0
VFORCE force 0 1
VCTRL vctrl 0 {vdd/2}

.tran {out_step} {stop_time} 0 {max_step}

.control
run
.endc

.end
