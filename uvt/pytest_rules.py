"""The gate's rules inside pytest (loaded by tests/conftest.py, so they hold under any pytest
command): nothing is left out. A test that skips (a call or a marker) or is expected to fail
(xfail, passing or not) is reported failed; under the gate (UVT_GATE=1) a run that deselects
tests (-k, -m, --deselect) stops with an error. A figure that is not met yet is a row of the
unmet list (uvt/unmet.yaml), never a test left out.
"""
import os

import pytest

WHY = "nothing may be left out: a figure not yet met is a row of uvt/unmet.yaml"


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    if hasattr(report, "wasxfail"):
        what = f"expected to fail ({report.wasxfail})"
        del report.wasxfail
    elif report.skipped:
        reason = report.longrepr[-1] if isinstance(report.longrepr, tuple) else report.longrepr
        what = f"skipped ({reason})"
    else:
        return
    report.outcome = "failed"
    report.longrepr = f"{item.nodeid} {what}: {WHY}"


def pytest_deselected(items):
    if os.environ.get("UVT_GATE") == "1":
        names = ", ".join(i.nodeid for i in items[:3])
        raise pytest.UsageError(f"{len(items)} tests deselected ({names} ...): the gate runs "
                                f"every test; {WHY}")
