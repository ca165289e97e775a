The parameter files here are written by hand for the tests and were measured by no run.
diff.json holds both modes. single.json has the single-mode fields only, as the conversion bench writes them.
