* ldo_top: the regulator; ldo_core brings fb and v1 out as pairs so that the loop can be broken
.subckt ldo_core VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FBD FBA V1A V1D
XEA   VINA VSS VREF FBA V1A CFN IBIAS PB NB SS       ldo_ea
XDIV  VINA VSS VOUT FBD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 NB ldo_div
XDRV  VINA VSS V1D VG PB NB PD                      ldo_drv
XSNS  VINP VG BUF                                   ldo_sense
XPASS VINP VSS VG VOUTP NB PD VW                    ldo_pass
XLIM  VINP VSS VG VOUTP IBIAS VW                    ldo_ilim
XBUF  VINA VSS BUF CXC PB                           ldo_buf
XCAPS VOUT BUF CXC CFN V1A VSS                      ldo_caps
XEN   VINA VSS EN IBIAS PB NB VG VOUT ON OFF        ldo_en
XSS   VINA VSS IBIAS PB NB FBD SS PD VG ON HOT      ldo_ss
XTSD  VINA VSS PB NB VG HOT                         ldo_tsd
XREV  VINP VSS VG VOUTP NB VW                       ldo_rev
XWIRE VIN VINA VINP VOUT VOUTP VG V1A FBA CFN BUF CXC VSS ldo_wireload
.ends ldo_core

.subckt ldo_top VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
XCORE VIN VSS VOUT VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN FB FB V1 V1 ldo_core
.ends ldo_top
