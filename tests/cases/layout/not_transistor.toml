# ------------------------------------------------------------------
# not_transistor.toml : layout check naming a capacitor as a pair
# ------------------------------------------------------------------

[ec_preamp]
pairs = ["cin"]
