The files here are written by hand for the tests and were measured by no run.
values.csv holds four complete samples and the run without mismatch. values_missing.csv lacks sample 3's
common-mode shift, values_unexpected.csv adds a single-mode row and values_garbled.csv has a value that is
no number. The pages are cut-down copies of doc/mismatch.rst.
