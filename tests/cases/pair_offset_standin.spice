* dp_lvt_cc_f10 test stand-in with a planted offset source, not a layout view
.param planted=0

.subckt dp_lvt_cc_f10 DA DB GA GB S B
* planted offset in series with the gates of side B
Vplanted gate_b GB {planted}
XA1 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB1 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB2 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA2 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA3 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB3 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB4 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA4 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA5 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB5 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB6 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA6 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA7 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB7 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB8 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA8 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA9 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB9 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XB10 DB gate_b S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
XA10 DA GA S B sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5
.ends dp_lvt_cc_f10
