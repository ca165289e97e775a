import shutil


def fake_run(config, cases, values, report, status=0):
    """A stand-in for crossings.run_signoff that leaves the given values.csv and report.json."""
    def run(arguments, out):
        assert arguments == ["run", config]
        (out / "spec").mkdir(parents=True)
        shutil.copy(cases / values, out / "spec" / "values.csv")
        shutil.copy(cases / report, out / "report.json")
        return status
    return run
