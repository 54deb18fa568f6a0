# ------------------------------------------------------------------
# garbled.toml : layout check file that is not valid TOML
# ------------------------------------------------------------------

[ec_preamp
pairs = ["pair"
