* newton's fallback for an operating point is a transient from rest: 1.5 ms holds the soft
* start's hold and ramp, where ngspice's default 10 us ended with the ramp still held
.control
optran 1 1 1 5u 1.5m 0
.endc
