* Corner factors of the small npn card

.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.17
.param vbic_re = 1.27
.ENDL hbt_wcs
