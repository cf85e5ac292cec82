* ----------------------------------------------------------------------------
* sram_row_decoder.spice  4-to-16 row decoder with word-line drivers
* ----------------------------------------------------------------------------

.subckt sram_row_decoder A2 A3 A4 A5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* predecoders, WLEN times the low pair
xpredecode_low  A3 A2 WLEN PL0 PL1 PL2 PL3 VDD VSS sram_predecoder
xpredecode_high A5 A4 VDD  PH0 PH1 PH2 PH3 VDD VSS sram_predecoder

* final gates, row 4*h + l
xwl_driver0  PL0 PH0 WL0  VDD VSS sram_wl_driver
xwl_driver1  PL1 PH0 WL1  VDD VSS sram_wl_driver
xwl_driver2  PL2 PH0 WL2  VDD VSS sram_wl_driver
xwl_driver3  PL3 PH0 WL3  VDD VSS sram_wl_driver
xwl_driver4  PL0 PH1 WL4  VDD VSS sram_wl_driver
xwl_driver5  PL1 PH1 WL5  VDD VSS sram_wl_driver
xwl_driver6  PL2 PH1 WL6  VDD VSS sram_wl_driver
xwl_driver7  PL3 PH1 WL7  VDD VSS sram_wl_driver
xwl_driver8  PL0 PH2 WL8  VDD VSS sram_wl_driver
xwl_driver9  PL1 PH2 WL9  VDD VSS sram_wl_driver
xwl_driver10 PL2 PH2 WL10 VDD VSS sram_wl_driver
xwl_driver11 PL3 PH2 WL11 VDD VSS sram_wl_driver
xwl_driver12 PL0 PH3 WL12 VDD VSS sram_wl_driver
xwl_driver13 PL1 PH3 WL13 VDD VSS sram_wl_driver
xwl_driver14 PL2 PH3 WL14 VDD VSS sram_wl_driver
xwl_driver15 PL3 PH3 WL15 VDD VSS sram_wl_driver

* estimated wire loads, 48 um of P line each at 0.15 fF/um
cwire_pl0 PL0 VSS 7.2f
cwire_pl1 PL1 VSS 7.2f
cwire_pl2 PL2 VSS 7.2f
cwire_pl3 PL3 VSS 7.2f
cwire_ph0 PH0 VSS 7.2f
cwire_ph1 PH1 VSS 7.2f
cwire_ph2 PH2 VSS 7.2f
cwire_ph3 PH3 VSS 7.2f

.ends sram_row_decoder
