* NAVSET analog core
.subckt navset_core VDDA VDDD VSS IBIAS PD PRE FOUT

XBIAS VDDA VSS IBIAS PD IBF IBV navset_bias
XBRIDGE VDDA VSS PH1 PH2 PD PRE VA VB navset_bridge
XFILTER VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON CMFB CMFB navset_filter
XVCO VDDA VDDD VSS VOP VON VB IBV PD TAPA TAPB TAPC TAPD navset_vco
XCLK VDDD VSS TAPA TAPB TAPC TAPD PD PH1 PH2 CHOP CHOPB FOUT navset_clkgen

* wire loads between blocks
XWPH1 PH1 VSS cparasitic c=10f $ clock generator to bridge switches
XWPH2 PH2 VSS cparasitic c=10f $ clock generator to bridge switches
XWCH CHOP VSS cparasitic c=10f $ clock generator to filter chopper
XWCHB CHOPB VSS cparasitic c=10f $ clock generator to filter chopper
XWOP VOP VSS cparasitic c=5f $ filter to VCO
XWON VON VSS cparasitic c=5f $ filter to VCO
XWTA TAPA VSS cparasitic c=2f $ VCO taps to clock generator
XWTB TAPB VSS cparasitic c=2f $ VCO taps to clock generator
XWTC TAPC VSS cparasitic c=2f $ VCO taps to clock generator
XWTD TAPD VSS cparasitic c=2f $ VCO taps to clock generator
.ends navset_core
