Measurement test cases, written by make_cases.py in this folder (generated; rerun it to remake them).

Plot test cases, in plots/, written by plots/make_plot_cases.py (generated; rerun it to remake them):
bpf_ac/ holds a second-order band-pass magnitude at each corner folder, noise/ a density falling as
1/sqrt(f) and a few per-device totals in ngspice's print format, startup/ eleven exponential
settlings and the two valid-state lines of run.log. garbled/ holds the broken files that
tests/test_plots.py puts in place of one good file at a time: a word among the numbers, a missing
vector, a total that is not a number, a list with no total, a run cut short at 6 ms and a log
without the valid IENV line.
