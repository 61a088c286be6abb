* ==========================================================================
* divider.spice  four-cell 2/3 chain, 16 to 31
* ==========================================================================

.subckt divider in_p in_n clk_fast fb_raw p0 p1 p2 p3 ibias vdd_cml vdd vss

* --------------------------------------------------------------------------
* Cells, CML on its own supply
* --------------------------------------------------------------------------

Xcml     in_p in_n div1_p div1_n fb_raw request p0 ibias vdd_cml vss   div23cml
Xconv    div1_p div1_n clk_fast ibias vdd_cml vss               cml2cmos
Xtspc2   clk_fast div2 mod3 fb_raw p1 vdd vss                   div23tspc
Xtspc3   div2 div3 mod4 mod3 p2 vdd vss                         div23tspc
Xtspc4   div3 div4 vdd mod4 p3 vdd vss                          div23tspc

* --------------------------------------------------------------------------
* Wire loads, 0.1 fF/um
* --------------------------------------------------------------------------

Cw1p     div1_p   vss  2f     $ wire, 20 um
Cw1n     div1_n   vss  2f     $ wire, 20 um
Cwfast   clk_fast vss  4f     $ wire, 40 um to the first TSPC cell
Cwfb     fb_raw   vss  4f     $ wire, 40 um back to div23cml
Cw2      div2     vss  2f     $ wire, 20 um
Cw3      div3     vss  2f     $ wire, 20 um
Cwm3     mod3     vss  2f     $ wire, 20 um
Cwm4     mod4     vss  2f     $ wire, 20 um
Cwp0     p0       vss  3f     $ wire, 30 um
Cwp1     p1       vss  3f     $ wire, 30 um
Cwp2     p2       vss  3f     $ wire, 30 um
Cwp3     p3       vss  3f     $ wire, 30 um

.ends divider
