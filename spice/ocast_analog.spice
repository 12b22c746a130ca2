* ============================================================================
* ocast_analog.spice      Whole analog macro with controller line buffers
* ============================================================================

.subckt ocast_analog avdd avss clk1 clk2 iref pd_in rst_in dout_out

* ----------------------------------------------------------------------------
* Controller lines
* ----------------------------------------------------------------------------

Xctl    avdd avss pd_in rst_in dout pd pdb rst hold doutb dout_out   ocast_control
XWpd    pd    avss cparasitic c=30f                          $ every block
XWpdb   pdb   avss cparasitic c=30f
XWrst   rst   avss cparasitic c=10f
XWhold  hold  avss cparasitic c=5f
XWdout  dout  avss cparasitic c=8f
XWdoutb doutb avss cparasitic c=8f

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

Xbias   avdd avss iref pd pdb iopa iopb idly1 idly2          ocast_bias
XWiopa  iopa  avss cparasitic c=10f
XWiopb  iopb  avss cparasitic c=10f
XWidly1 idly1 avss cparasitic c=10f
XWidly2 idly2 avss cparasitic c=10f

* ----------------------------------------------------------------------------
* Clock paths, detector and strobe
* ----------------------------------------------------------------------------

Xpath1  avdd avss clk1 pd pdb dout  idly1 clk1a late1        ocast_path
Xpath2  avdd avss clk2 pd pdb doutb idly2 clk2a late2        ocast_path
XWclk1a clk1a avss cparasitic c=5f                           $ matched routes
XWclk2a clk2a avss cparasitic c=5f
XWlate1 late1 avss cparasitic c=5f
XWlate2 late2 avss cparasitic c=5f

Xpfd    avdd avss clk1a clk2a hold up dn                     ocast_pfd
XWup    up    avss cparasitic c=5f
XWdn    dn    avss cparasitic c=5f

Xstrobe avdd avss late1 late2 hold strobe                    ocast_strobe
XWstb   strobe avss cparasitic c=5f

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

Xcore   avdd avss up dn rst strobe pd pdb iopa iopb dout     ocast_core

.ends ocast_analog
