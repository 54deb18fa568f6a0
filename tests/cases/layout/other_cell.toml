# ------------------------------------------------------------------
# other_cell.toml : layout check with no table for ec_preamp
# ------------------------------------------------------------------

[ec_bias]
nmos = ["switch"]
