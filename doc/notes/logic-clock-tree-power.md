# Trim logic: clock tree over the logic's current budget

Cause: the stock flow inferred its clock buffers from the kit and built each of the two six-sink trees from
sky130_fd_sc_hd__clkbuf_16. At 14 MHz with the activity bench the routed logic drew 23.7 uA at typical, 47 % of it
in the clock tree, against the 20 uA that the architecture's control-current budget gives the logic.
Fix: CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 (flow/config.mk), which gave 16.4 uA with every slack still positive.
The port buffers were clkdlybuf4s15_1 delay cells, driving the DAC switch gates, so they are now buf_2
(BUFFER_PORTS_ARGS): 16.1 uA.
