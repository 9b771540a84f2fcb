Measurement test cases, written by make_cases.py in this folder (generated; rerun it to remake them).
