# Figures not yet met

The one list. Each row is a figure plankstack does not meet yet; CI prints this
file, and no release is cut while it holds a row. Nothing else is skipped.

| figure | target | now | where |
|---|---|---|---|
