# tests/cases/tables_safe: own inputs of tests/test_tables_safe.py

| File | What | Made by |
|---|---|---|
| grid.toml | grid of the short `tables` runs of the tests (4 L x 7 VGS x 4 VDS x 4 VSB) | written as text, an own input |
