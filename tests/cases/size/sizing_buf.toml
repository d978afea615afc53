# ============================================================================
# sizing_buf.toml: a sizing file with one buf row, for the update test
# ============================================================================
[buf_2]
inner_n     = 0.42
inner_p     = 0.60
inner_pmos  = "pfet_01v8_hvt"
output_pmos = "pfet_01v8_hvt"
