"""plankstack flows: sign-off, characterisation and reports around the plgen cells."""
