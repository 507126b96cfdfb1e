# ==============================================================================
# probe_buf.toml    Liberty description of a test buffer
# ==============================================================================

[liberty]
library          = "probe"
output_threshold = 87.5
transitions      = [0.01, 0.02, 0.04, 0.08, 0.16]
loads            = [0.001, 0.002, 0.004, 0.008, 0.016]
input  = [{ pin = "A", complement = "A_N" }]
output = [
    { pin = "Y",   function = "A",  related = "A", sense = "positive_unate" },
    { pin = "Y_N", function = "!A", related = "A", sense = "negative_unate" },
]
state  = [
    { when = "A",  levels = { A = true,  A_N = false } },
    { when = "!A", levels = { A = false, A_N = true  } },
]
