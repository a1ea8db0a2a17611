lna_bias block testbench

.param ton=1u
.param tpre=2n
.param tkick=20n
.param tenb=50n

* Core N units forming M5
.subckt n_units31 d g s b
xunit1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit2 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit3 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit4 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit5 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit6 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit7 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit8 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit9 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit10 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit11 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit12 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit13 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit14 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit15 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit16 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit17 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit18 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit19 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit20 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit21 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit22 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit23 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit24 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit25 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit26 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit27 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit28 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit29 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit30 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit31 d g s b sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Core F units forming M7
.subckt f_units36 d g s b
xunit1 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit8 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit9 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit10 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit11 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit12 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit13 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit14 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit15 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit16 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit17 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit18 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit19 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit20 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit21 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit22 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit23 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit24 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit25 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit26 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit27 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit28 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit29 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit30 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit31 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit32 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit33 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit34 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit35 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit36 d g s b sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* Core P units forming M4
.subckt p_units96 d g s b
xunit1 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit2 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit3 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit4 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit5 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit6 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit7 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit8 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit9 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit10 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit11 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit12 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit13 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit14 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit15 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit16 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit17 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit18 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit19 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit20 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit21 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit22 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit23 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit24 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit25 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit26 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit27 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit28 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit29 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit30 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit31 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit32 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit33 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit34 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit35 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit36 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit37 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit38 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit39 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit40 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit41 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit42 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit43 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit44 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit45 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit46 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit47 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit48 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit49 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit50 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit51 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit52 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit53 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit54 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit55 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit56 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit57 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit58 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit59 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit60 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit61 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit62 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit63 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit64 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit65 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit66 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit67 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit68 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit69 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit70 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit71 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit72 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit73 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit74 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit75 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit76 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit77 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit78 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit79 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit80 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit81 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit82 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit83 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit84 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit85 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit86 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit87 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit88 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit89 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit90 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit91 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit92 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit93 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit94 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit95 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit96 d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Supply, header and footer
vsupply vdd 0 {vdd}
vsensevdd vdd vddcell 0
xheader vddi headergate vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
vsensevddi vddi vddicell 0
xfooter vssi footergate 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vheader headergate 0 dc 0 pulse({vdd} 0 {ton} 1n 1n 1 2)
vfooter footergate 0 dc {vdd} pulse(0 {vdd} {ton} 1n 1n 1 2)

* Chip reference into IREF, a pfet mirror switched at ton
ereference reference_supply 0 vdd 0 1
ireference reference_gate 0 dc 0 pulse(0 10u {ton} 1n 1n 1 2)
xreference_diode reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreference irefpin reference_gate vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
rirefpin vdd irefpin 10meg
cirefpin vdd irefpin 1p
vsenseiref irefpin irefcell 0

* Enable and precharge, ENB falls slowly
veni enisource 0 dc {vdd} pulse(0 {vdd} {ton} 1n 1n 1 2)
venb enbsource 0 dc 0 pulse({vdd} 0 {ton} {tenb} 1n 1 2)
vpre presource 0 dc 0 pulse(0 {vdd} {ton+tpre} 1n 1n 300n 2)
vpreb prebsource 0 dc {vdd} pulse({vdd} 0 {ton+tpre} 1n 1n 300n 2)
reni enisource eni 500
renb enbsource enb 500
rpre presource pre 500
rpreb prebsource preb 500

* Full-power mode, switched lines joined
vjoin join 0 {vdd}
vjoinb joinb 0 0
vpull pull 0 0
vpullb pullb 0 {vdd}

* Cell under test, PRC from the same source as PRE
x1 vddcell vddicell 0 vssi irefcell eni enb preb pre preb join joinb pull pullb vbn vbp vb1 vbf vbns vbps vbfs lna_bias

* CG device M1 with its sink, bias resistor and coupling capacitor
xm1 m1drain m1gate rfin 0 sky130_fd_pr__nfet_01v8 W=148 L=0.15 nf=37 ad=22.04 as=22.62 pd=161.9 ps=166.8
vsensem1 vdd m1drain 0
xcgsink rfin vbn vssi 0 n_units31
xrbias vb1 m1gate 0 sky130_fd_pr__res_high_po W=0.35 L=19.13
xccouple m1gate kick sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 m=3
vkick kick 0 dc 0 pulse(0 0.3 {ton+tkick} 20n 20n 1 2)

* Core switch that shorts the bias resistor during PRE
xshortn vb1 pre m1gate 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xshortp vb1 preb m1gate vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Follower sink at 0.45 V and M4 at 0.3 V
xfollower follower vbf vssi 0 f_units36
vfollower follower vssi 0.45
xm4 m4drain vbp vdd vdd p_units96
vm4 m4return m4drain 0.3

* Return the M4 current through VSSI as the core does
em4 m4return vssi vdd vssi 1

* Probes for the line impedance, AC only
iprobevbn 0 vbn dc 0 ac 0
iprobevbp 0 vbp dc 0 ac 0
iprobevb1 0 vb1 dc 0 ac 0
iprobevbf 0 vbf dc 0 ac 0

.control
set num_threads=1

* Wake-up transient, EN at 1 us, PRE until 1.3 us
echo bias_op: wake-up transient
tran 1n 3u
let vsg = v(vdd) - v(vbp)
let vbnrel = v(vbn) - v(vssi)
let vbfrel = v(vbf) - v(vssi)
let vb1rel = v(vb1) - v(vssi)
let ibn = -i(vfollower)
let ibp = -i(vm4)
let icell = i(vsensevdd) + i(vsensevddi) + i(vsenseiref)

* Final values, averaged over the last 100 ns
let vbn_final = -1
let vbnrel_final = -1
let vbfrel_final = -1
let vbp_final = -1
let vsg_final = -1
let vb1_final = -1
let vb1rel_final = -1
let vssi_final = -1
let vin_final = -1
let viref_final = -1
let ibn_final = -1
let ibp_final = -1
let im1_final = -1
let icell_final = -1
meas tran vbn_final avg v(vbn) from=2.9u to=3u
meas tran vbnrel_final avg vbnrel from=2.9u to=3u
meas tran vbfrel_final avg vbfrel from=2.9u to=3u
meas tran vbp_final avg v(vbp) from=2.9u to=3u
meas tran vsg_final avg vsg from=2.9u to=3u
meas tran vb1_final avg v(vb1) from=2.9u to=3u
meas tran vb1rel_final avg vb1rel from=2.9u to=3u
meas tran vssi_final avg v(vssi) from=2.9u to=3u
meas tran vin_final avg v(rfin) from=2.9u to=3u
meas tran viref_final avg v(irefpin) from=2.9u to=3u
meas tran ibn_final avg ibn from=2.9u to=3u
meas tran ibp_final avg ibp from=2.9u to=3u
meas tran im1_final avg i(vsensem1) from=2.9u to=3u
meas tran icell_final avg icell from=2.9u to=3u

* Levels at the end of PRE and the supply current during PRE
let vbnrel_pre = -1
let vbfrel_pre = -1
let vsg_pre = -1
let vb1_pre = -1
let icell_pre = -1
meas tran vbnrel_pre find vbnrel at=1.3u
meas tran vbfrel_pre find vbfrel at=1.3u
meas tran vsg_pre find vsg at=1.3u
meas tran vb1_pre find vb1rel at=1.3u
meas tran icell_pre avg icell from=1.2u to=1.3u

* Settling to 2 % after EN rises
let errvbn = abs(vbnrel - vbnrel_final) / vbnrel_final
let errvbf = abs(vbfrel - vbfrel_final) / vbfrel_final
let errvbp = abs(vsg - vsg_final) / vsg_final
let errvb1 = abs(vb1rel - vb1rel_final) / vb1rel_final
let errbn = abs(ibn - ibn_final) / ibn_final
let errbp = abs(ibp - ibp_final) / ibp_final
let tvbn = -1
let tvbf = -1
let tvbp = -1
let tvb1 = -1
let tibn = -1
let tibp = -1
meas tran tvbn when errvbn=0.02 cross=last
meas tran tvbf when errvbf=0.02 cross=last
meas tran tvbp when errvbp=0.02 cross=last
meas tran tvb1 when errvb1=0.02 cross=last
meas tran tibn when errbn=0.02 cross=last
meas tran tibp when errbp=0.02 cross=last

* Report the wake-up figures
if vbn_final > 0
  echo vbn = $&vbn_final
end
if vbnrel_final > 0
  echo vbn_vssi = $&vbnrel_final
end
if vbfrel_final > 0
  echo vbf_vssi = $&vbfrel_final
end
if vbp_final > 0
  echo vbp = $&vbp_final
end
if vsg_final > 0
  echo vsg = $&vsg_final
end
if vb1_final > 0
  echo vb1 = $&vb1_final
end
if vb1rel_final > 0
  echo vb1_vssi = $&vb1rel_final
end
if vssi_final > -1
  echo vssi = $&vssi_final
end
if vin_final > 0
  echo vin = $&vin_final
end
if viref_final > 0
  echo viref = $&viref_final
end
if ibn_final > 0
  let ibn_ma = ibn_final * 1e3
  echo ibn_ma = $&ibn_ma
end
if ibp_final > 0
  let ibp_ma = ibp_final * 1e3
  echo ibp_ma = $&ibp_ma
end
if im1_final > 0
  let im1_ma = im1_final * 1e3
  echo im1_ma = $&im1_ma
end
if icell_final > 0
  let icell_ua = icell_final * 1e6
  echo icell_ua = $&icell_ua
end
if icell_pre > 0
  let icell_pre_ua = icell_pre * 1e6
  echo icell_pre_ua = $&icell_pre_ua
end
if vbnrel_pre > 0
  if vbnrel_final > 0
    let dvbn_pre_mv = (vbnrel_pre - vbnrel_final) * 1e3
    echo dvbn_pre_mv = $&dvbn_pre_mv
  end
end
if vbfrel_pre > 0
  if vbfrel_final > 0
    let dvbf_pre_mv = (vbfrel_pre - vbfrel_final) * 1e3
    echo dvbf_pre_mv = $&dvbf_pre_mv
  end
end
if vsg_pre > 0
  if vsg_final > 0
    let dvsg_pre_mv = (vsg_pre - vsg_final) * 1e3
    echo dvsg_pre_mv = $&dvsg_pre_mv
  end
end
if vb1_pre > 0
  if vb1rel_final > 0
    let dvb1_pre_mv = (vb1_pre - vb1rel_final) * 1e3
    echo dvb1_pre_mv = $&dvb1_pre_mv
  end
end
if tvbn > 1u
  let tsettle_vbn_ns = (tvbn - 1u) * 1e9
  echo tsettle_vbn_ns = $&tsettle_vbn_ns
end
if tvbf > 1u
  let tsettle_vbf_ns = (tvbf - 1u) * 1e9
  echo tsettle_vbf_ns = $&tsettle_vbf_ns
end
if tvbp > 1u
  let tsettle_vbp_ns = (tvbp - 1u) * 1e9
  echo tsettle_vbp_ns = $&tsettle_vbp_ns
end
if tvb1 > 1u
  let tsettle_vb1_ns = (tvb1 - 1u) * 1e9
  echo tsettle_vb1_ns = $&tsettle_vb1_ns
end
if tibn > 1u
  let tsettle_ibn_ns = (tibn - 1u) * 1e9
  echo tsettle_ibn_ns = $&tsettle_ibn_ns
end
if tibp > 1u
  let tsettle_ibp_ns = (tibp - 1u) * 1e9
  echo tsettle_ibp_ns = $&tsettle_ibp_ns
end

* Line impedance corners, enabled operating point
echo bias_op: line impedance
op
let supply = v(vdd)
set supplyvalue = $&supply
foreach line vbn vbp vb1 vbf
  alter iprobe$line acmag=1
  ac dec 50 10k 1g
  let zline = mag(v($line))
  let zdc = -1
  let zrf = -1
  let fcorner = -1
  meas ac zdc find zline at=10k
  let zrel = zline / zdc
  meas ac fcorner when zrel=0.7071 fall=1
  meas ac zrf find zrel at=403meg
  if fcorner > 0
    let tau_ns = 1e9 / (2 * pi * fcorner)
    echo tau_{$line}_ns = $&tau_ns
    let fcorner_khz = fcorner / 1e3
    echo fcorner_{$line}_khz = $&fcorner_khz
  end
  if zrf > 0
    let attenuation_db = db(zrf)
    echo rf_{$line}_db = $&attenuation_db
  end
  alter iprobe$line acmag=0
end

* Precharge driver impedance on VB1, PRE held high
alter vpre dc = $supplyvalue
alter vpreb dc = 0
op
alter iprobevb1 acmag=1
ac dec 10 10k 100k
let zvb1 = mag(v(vb1))
let zdriver = -1
meas ac zdriver find zvb1 at=10k
if zdriver > 0
  echo zpre_vb1_ohm = $&zdriver
end
alter iprobevb1 acmag=0
alter vpre dc = 0
alter vpreb dc = $supplyvalue

* Power-down transient, EN never rises
echo bias_op: power-down transient
alterparam ton=1
reset
tran 10n 5u
let icellpd = i(vsensevdd) + i(vsensevddi) + i(vsenseiref)
let ipd = -1
meas tran ipd avg icellpd from=4u to=5u
if ipd > -1
  let ipd_na = ipd * 1e9
  echo ipd_na = $&ipd_na
end
.endc

.end
