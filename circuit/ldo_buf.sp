* ldo_buf: inverting adaptive buffer and the zero resistor of the cc branch
.subckt ldo_buf VIN VSS BUF CXC PB
XM8 BUF BUF VSS VSS sg13_hv_nmos w=5u l=1u ng=1             $ w/l 5: gm8 grows as sqrt(i) at full load
XMF BUF PB VIN VIN sg13_hv_pmos w=6u l=2u ng=3              $ 3 uA floor sets gm8 at no load
XRZC BUF CXC VSS rppd w=0.5u l=40.95u b=59 ps=0.18u          $ rzc 1.27 Mohm in 60 stripes; narrowest rppd for least capacitance
.ends ldo_buf
