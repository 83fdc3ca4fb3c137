"""kudlna product code: match synthesis, S-parameters, trim and model."""
