NAVPF navpf_bank path-capacitance deck: C of each of the 16 path capacitors as bp and bn see them
* One bank instance per phase (xph0..xph7) with its phase line high, every other line, gap and eq low, and one
* instance (xoff) with every line low. An AC current of 1 A into bp and bn of each instance gives C at 100 kHz from
* the imaginary part of the admittance. C of path k = C(port, phase k high) - C(port, all low): the subtraction
* removes the eight input-switch drains and the port's wire, so what is left is the capacitor with the wire and
* junctions on its own node, and the input switch's change from off to on. Only the ports are probed, so the deck
* runs unchanged on the extracted bank. bp and bn move together, so the coupling between a path's P and N
* capacitors (about 40 fF a path in the extraction of the array alone) is not in these figures.

.include ../../spice/navpf_bank.spice

vlog vlog 0 {vddd}
vcm vcm 0 0.5

* PORT BIAS AND AC PROBES
* 0.5 V through 1 MOhm, which leaves the admittance's imaginary part alone; the taps sit at vcm
rbp0 bp0 vcm 1meg
rbn0 bn0 vcm 1meg
rbp1 bp1 vcm 1meg
rbn1 bn1 vcm 1meg
rbp2 bp2 vcm 1meg
rbn2 bn2 vcm 1meg
rbp3 bp3 vcm 1meg
rbn3 bn3 vcm 1meg
rbp4 bp4 vcm 1meg
rbn4 bn4 vcm 1meg
rbp5 bp5 vcm 1meg
rbn5 bn5 vcm 1meg
rbp6 bp6 vcm 1meg
rbn6 bn6 vcm 1meg
rbp7 bp7 vcm 1meg
rbn7 bn7 vcm 1meg
rbpoff bpoff vcm 1meg
rbnoff bnoff vcm 1meg
iibp0 0 bp0 dc 0 ac 1
iibn0 0 bn0 dc 0 ac 1
iibp1 0 bp1 dc 0 ac 1
iibn1 0 bn1 dc 0 ac 1
iibp2 0 bp2 dc 0 ac 1
iibn2 0 bn2 dc 0 ac 1
iibp3 0 bp3 dc 0 ac 1
iibn3 0 bn3 dc 0 ac 1
iibp4 0 bp4 dc 0 ac 1
iibn4 0 bn4 dc 0 ac 1
iibp5 0 bp5 dc 0 ac 1
iibn5 0 bn5 dc 0 ac 1
iibp6 0 bp6 dc 0 ac 1
iibn6 0 bn6 dc 0 ac 1
iibp7 0 bp7 dc 0 ac 1
iibn7 0 bn7 dc 0 ac 1
iibpoff 0 bpoff dc 0 ac 1
iibnoff 0 bnoff dc 0 ac 1

* BANK INSTANCES
xph0 bp0 bn0 vlog 0 0 0 0 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph1 bp1 bn1 0 vlog 0 0 0 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph2 bp2 bn2 0 0 vlog 0 0 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph3 bp3 bn3 0 0 0 vlog 0 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph4 bp4 bn4 0 0 0 0 vlog 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph5 bp5 bn5 0 0 0 0 0 vlog 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph6 bp6 bn6 0 0 0 0 0 0 vlog 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xph7 bp7 bn7 0 0 0 0 0 0 0 vlog 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank
xoff bpoff bnoff 0 0 0 0 0 0 0 0 0 0 vcm vcm vcm vcm vcm vcm 0 navpf_bank

.control
save bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4 bp5 bn5 bp6 bn6 bp7 bn7 bpoff bnoff
ac lin 1 100k 100k
let w0 = 2*pi*1e5

* PATH CAPACITANCE
* side P of path k is entry k, side N entry 8 + k, in pF
let cpoff = imag(1/v(bpoff))/w0
let cnoff = imag(1/v(bnoff))/w0
let cpath = vector(16)
foreach k 0 1 2 3 4 5 6 7
  let cpath[$k] = (imag(1/v(bp$k))/w0 - cpoff)*1e12
  let cpath[8 + $k] = (imag(1/v(bn$k))/w0 - cnoff)*1e12
end

* FIGURES
let c_mean_pf = mean(cpath)
let c_spread_pct = 100*(vecmax(cpath) - vecmin(cpath))/c_mean_pf
let c_pn_max_pct = 100*vecmax(abs(cpath[0,7] - cpath[8,15]))/c_mean_pf
let c_port_off_pf = cpoff*1e12
foreach k 0 1 2 3 4 5 6 7
  let cv = cpath[$k]
  echo "c_p{$k}_pf = $&cv"
end
foreach k 0 1 2 3 4 5 6 7
  let cv = cpath[8 + $k]
  echo "c_n{$k}_pf = $&cv"
end
echo "c_mean_pf = $&c_mean_pf"
echo "c_spread_pct = $&c_spread_pct"
echo "c_pn_max_pct = $&c_pn_max_pct"
echo "c_port_off_pf = $&c_port_off_pf"
.endc
.end
