include = "signoff/limits.toml"

[[spec]]
name = "model_agreement"
figure = "model.vref_error_mv"
max = 2
about = "Model agreement"
