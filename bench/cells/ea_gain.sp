ea_gain: open-loop dc gain of ldo_ea with v1 held at 0.6 V

vin vin 0 {vdd}
vref vref 0 0.4
vt vt 0 0.6
ibias vin ibias 1u

* next-stage loads on nb and pb
xnl nbl nb 0 0 sg13_hv_nmos w=4u l=2u ng=4
vnl nbl 0 0.6
xpl pbl pb vin vin sg13_hv_pmos w=8u l=2u ng=4
vpl pbl 0 0.6

* soft-start input at the top of its ramp, above vref
VSSR ssr 0 1.0
xea vin 0 vref fb v1 cfn ibias pb nb ssr ldo_ea
cl v1 0 3p

* slow servo on fb sets v1 to the target
* its pole sits near 1e-10 Hz, so the ac run at 0.1 Hz sees the open loop
bservo s 0 v = 0.1*tanh(20*(v(v1)-v(vt)))
rs s f 1
cs f 0 1e9
efb fbx vref f 0 -1
vac fbs fbx dc 0 ac 1
rth fbs fb 1

.control
set num_threads=1
op
let v1op = v(v1)
echo "v1_op_v = $&v1op"
ac dec 5 0.1 10
meas ac gain_db find vdb(v1) at=0.1
.endc
.end
