* ldo_fixture: supply, reference, bias, trim and enable pins and output capacitor around ldo_top
.subckt ldo_fixture VS VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN code=16 cout=4.7u

* supply impedance and input capacitor
RSUP VS VIN 0.1
CIN VIN VCIN 1u
RCIN VCIN VSS 10m

* reference
* the 10 kohm is noiseless because the noise figure excludes the reference
VREFS VRS VSS 0.4
RVREF VRS VREF 10k noisy=0
CVREF VREF VSS 100p

* bias sink
* the 1 uA falls off within ~0.1 V of vin, as a pmos source would, so the bias follows vin
* up during start-up instead of forcing an impossible node voltage
BIBS VIN IBIAS I = 1u * (1 - exp(-max(V(VIN, IBIAS), 0) / 0.03))
RBS VIN IBIAS 1g noisy=0

* trim pins at vin or vss through 1 kohm, following vin as it ramps
ET0 T0S VSS VIN VSS {floor(code/1)-2*floor(code/2)}
ET1 T1S VSS VIN VSS {floor(code/2)-2*floor(code/4)}
ET2 T2S VSS VIN VSS {floor(code/4)-2*floor(code/8)}
ET3 T3S VSS VIN VSS {floor(code/8)-2*floor(code/16)}
ET4 T4S VSS VIN VSS {floor(code/16)-2*floor(code/32)}
RT0 T0S TRIM0 1k
RT1 T1S TRIM1 1k
RT2 T2S TRIM2 1k
RT3 T3S TRIM3 1k
RT4 T4S TRIM4 1k

* enable pin at vin through 1 kohm
EEN ENS VSS VIN VSS 1
REN ENS EN 1k

* low-esr ceramic output capacitor
COUT VOUT VCE {cout}
RESR VCE VCL 5m
LESL VCL VSS 1n
.ends ldo_fixture

* the regulating state as the first guess of every operating point: from all nodes at zero the
* solver could stop on the soft start held or, at 0 mA, fall to its transient fallback
.nodeset v(vout)=1.2
