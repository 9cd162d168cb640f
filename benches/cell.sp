* probe
x1 vdd 0 iamp vbn vbpc rajir_bias
vdd vdd 0 {vdd}
iamp vdd iamp 200n
.control
op
let a = v(vbn)
let b = v(vbpc)
echo "vbn_v = $&a"
echo "vbpc_v = $&b"
.endc
.end
