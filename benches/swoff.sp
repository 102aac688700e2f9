* swoff: current through popra_sw alone with SWON low, {vdd} on one side and a 10 kohm load on the other, both ways
* ioff_na: the larger of the two; a closed switch passes vdd/10 kohm, 1e5 nA
* sw_open_fwd, sw_open_rev: 1 while the loaded side is under half of the driven one (the
* architecture's "closed" is the radio rail above half of the storage node)

* forward: storage node at vdd, radio rail loaded; 10 kohm holds the loaded side within 0.15 mV of
* ground at the row's 15 nA, so the whole vdd lies across the switch
VSTF stf 0 {vdd}
XF stf vlf swon 0 popra_sw
RLF vlf af 10k
VAF af 0 0

* reverse: radio rail at vdd, collapsed storage node loaded
VLDR vlr 0 {vdd}
XR str vlr swon 0 popra_sw
RLR str ar 10k
VAR ar 0 0

* close command low (open)
VSW swon 0 0

.control
set num_threads=1
op
let ifwd_na = 1e9*i(vaf)
let irev_na = 1e9*i(var)
let ioff_na = ifwd_na
if irev_na > ifwd_na
  let ioff_na = irev_na
end
let sw_open_fwd = v(vlf) lt 0.5*v(stf)
let sw_open_rev = v(str) lt 0.5*v(vlr)
echo "ifwd_na = $&ifwd_na"
echo "irev_na = $&irev_na"
echo "ioff_na = $&ioff_na"
echo "sw_open_fwd = $&sw_open_fwd"
echo "sw_open_rev = $&sw_open_rev"
.endc
.end
