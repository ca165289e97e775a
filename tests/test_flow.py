from dricap import flow


def test_flow_runs_without_the_callers_make_flags():
    caller = {"MAKEFLAGS": "-j3 --jobserver-auth=fifo:/tmp/x -Otarget", "MFLAGS": "-j3", "MAKELEVEL": "1",
              "FLOW_HOME": "/opt/orfs/flow", "PDK_ROOT": "/opt/pdk", "TMPDIR": "/var/tmp"}
    environment = flow.flow_environment(caller)
    assert environment == {"FLOW_HOME": "/opt/orfs/flow", "PDK_ROOT": "/opt/pdk", "TMPDIR": "/tmp"}
    assert caller["MAKEFLAGS"].startswith("-j3")


def test_flow_environment_keeps_the_rest_when_no_make_runs_it():
    environment = flow.flow_environment({"PATH": "/usr/bin", "HOME": "/root"})
    assert environment == {"PATH": "/usr/bin", "HOME": "/root", "TMPDIR": "/tmp"}
