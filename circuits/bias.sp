*-----------------------------------------------------------------------
* bias.sp
* IBIAS mirror to the block bias pins
*-----------------------------------------------------------------------

.subckt bias VDDA VSS IBIAS IB_OPA IB_REFP IB_REFN IB_CMP IB_LOCK IB_LVL

* Input diode
* gm/ID 3.2 at 10 uA, long L for 0.3 % output error from Vds at 2 V
XM0     IBIAS IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Unit sinks, 10 uA each
* Same device as the diode, 32 um2 for about 0.4 % current sigma
XMOPA   IB_OPA  IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREFP  IB_REFP IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREFN  IB_REFN IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCMP   IB_CMP  IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLOCK  IB_LOCK IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLVL   IB_LVL  IBIAS VSS VSS  sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Gate line
XCW1    IBIAS VSS cparasitic c=30f

.ends bias
