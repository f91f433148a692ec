ldo_buf: rzc between buf and cxc, and buf at the 3 uA floor

vin vin 0 {vdd}
xpb pb pb vin vin sg13_hv_pmos w=2u l=2u ng=1
ipb pb 0 1u

* cxc carries no dc current, as under the cc array
xbuf vin 0 buf cxc pb ldo_buf
iac 0 cxc dc 0 ac 1

.control
set num_threads=1
op
let vbuf = v(buf)
echo "vbuf_v = $&vbuf"
ac lin 1 1 1
let rzc = real(v(cxc) - v(buf))/1e6
echo "rzc_mohm = $&rzc"
.endc
.end
