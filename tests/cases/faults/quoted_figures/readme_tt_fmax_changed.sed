# deliberate test bug: the extracted 8/9's tt maximum that the README quotes from reports/benchmark.json moved from 1.335 to 1.345 GHz (every other figure as committed)
# design: README.md (the page, quoting make prescaler's committed benchmark)
# caught by: the quoted-figure check (tests/test_quoted_figures.py: check against reports/benchmark.json speed.fmax.tt.fmax_ghz)
# test: tests/test_quoted_figures.py::test_a_changed_readme_figure_is_caught
s/maximum input \*\*1\.335 GHz tt\*\*/maximum input **1.345 GHz tt**/
