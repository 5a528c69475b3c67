* ----------------------------------------------------------------------------
* package.spice       Package, bond inductors and pad, lumped
* ----------------------------------------------------------------------------
* The kit has no inductor model, so these off-chip parts are plain L, R and C.
* Each inductor's loss is R = 2 pi fc L / Q at the centre fc of the band
* under test.

.subckt package port rf_in rf_src vss fc=2.44e9

* ---- values ----------------------------------------------------------------
.param lp_h   = 0.7n
.param cp_f   = 140f
.param lg_h   = 6.2n
.param qg     = 10
.param cpad_f = 50f
.param ls_h   = 0.75n
.param qs     = 5

* ---- package ---------------------------------------------------------------
Lp    port  pk     {lp_h}
Cp    pk    vss    {cp_f}

* ---- gate inductor ---------------------------------------------------------
Lg    pk    lg_r   {lg_h}
Rg    lg_r  rf_in  {2*3.14159265*fc*lg_h/qg}

* ---- pad and ESD -----------------------------------------------------------
* 33 fF pad and 18 fF ESD, rounded (thesis, section 3.6.3)
Cpad  rf_in vss    {cpad_f}

* ---- source inductor -------------------------------------------------------
Ls    rf_src ls_r  {ls_h}
Rs    ls_r  vss    {2*3.14159265*fc*ls_h/qs}

.ends package
