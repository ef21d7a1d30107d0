* Stand-in for benches/held.inc with known noise, for the noise bench. Each plate,
* node A and output is a resistor into a capacitor, so it carries kT/C. With
* plate_share above zero, node A is driven from a fraction of the p plate's noise.
* The gain groups' top plates follow node A, or with group_noise=1 the a8 group's
* carry kT/C of their own on cgroup.

.param sampling=0 cplate=1p cout=1p plate_share=0 group_noise=0 cgroup=1p

vsupply vdd 0 {vdd}
vsrcp srcp 0 0.9

* the plates are inner nodes, as in docara_network; node A copies a share of the
* p plate and is otherwise quiet
.subckt stub_network ap an
rc1p c1p 0 1k
cc1p c1p 0 {cplate}
rc1n c1n 0 1k
cc1n c1n 0 {cplate}
eap ap 0 c1p 0 {plate_share}
van an 0 0
ea4p a4p 0 ap 0 1
ea4n a4n 0 an 0 1
ea8p a8p own8p ap 0 1
ea8n a8n own8n an 0 1
rown8p own8p 0 {1k*group_noise + 1m}
cown8p own8p 0 {cgroup}
rown8n own8n 0 {1k*group_noise + 1m}
cown8n own8n 0 {cgroup}
.ends stub_network
xnetwork ap an stub_network

* outputs, each kT/C on cout
routp outp 0 1k
coutp outp 0 {cout}
routn outn 0 1k
coutn outn 0 {cout}
