library (yagelib_tt_1p20V_25C_fresh) {
}
