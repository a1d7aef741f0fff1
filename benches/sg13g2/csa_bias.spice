* IRST nominal of the CSA on SG13G2; the loop bench fails when it differs from the block's own
.param irst_nominal=25n

* C_F as drawn: eight 6.4 um cap_cmim units at the kit's typical 1.5 fF/um2 of area and 0.04 fF/um of
* edge, 8*(1.5*6.4^2 + 0.04*4*6.4) fF. tests/cases/test_cf_drawn.py holds it to the generator and the model file.
.param cf_drawn=499.712f
