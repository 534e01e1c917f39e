* bias
.subckt bias VDD VSS IREF PD VBN VBP VCN VCP

* power-down inverter
* small, drives switch gates only
xinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode
* input switch, small drop at 1 ua
xin IREF pdb VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* unit of every vbn mirror, 1 ua at gm/id about 20, so the amplifier tail needs little headroom
xrefn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds vbn at ground in power-down
xoffn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet source gate
* two units, 2 ua
xbpn bpd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* branch switch, small drop at 2 ua
xbps VBP pdb bpd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* two units of the folding sources, 1 ua each at gm/id about 6
xbpp VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds vbp at vdd in power-down
xoffp VBP pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* nfet cascode gate
* two pfet units, 2 ua, so the held vcn charges within 4 us at power-on
xcnp cns VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=3 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* branch switch, small drop at 2 ua
xcns VCN PD cns VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* narrow and long, so vgs is the cascode vgs plus about 0.2 v
xcnn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
* holds vcn at ground in power-down
xoffcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet cascode gate
* branch switch on the source, so vcp can be pulled low in power-down
xcps cpt PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* narrow and long, so the fold nodes sit about 0.3 v below vdd
xcpp VCP VCP cpt VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* branch switch, small drop at 1 ua
xcpw VCP pdb cpd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* one unit, 1 ua
xcpn cpd VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds vcp at ground in power-down
xoffcp VCP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
