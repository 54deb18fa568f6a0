# ------------------------------------------------------------------
# pmos_as_nmos.toml : layout check naming a PMOS group as nmos
# ------------------------------------------------------------------

[ec_preamp]
nmos = ["pair"]
