#!/usr/bin/env python3
"""Unit tests of the project's own measurements"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT = os.path.join(ROOT, "build", "unit", "report.xml")


def main():
    os.makedirs(os.path.dirname(REPORT), exist_ok=True)
    if os.path.exists(REPORT):
        os.remove(REPORT)
    print("running unit tests in tests/", flush=True)
    status = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-v",
                             f"--junitxml={REPORT}", "tests"], cwd=ROOT).returncode
    if not os.path.exists(REPORT):
        print("unit: no report written, so no test ran")
        return 1
    suites = ElementTree.parse(REPORT).getroot()
    total = failed = skipped = 0
    for suite in suites.iter("testsuite"):
        total += int(suite.get("tests", 0))
        failed += int(suite.get("failures", 0)) + int(suite.get("errors", 0))
        skipped += int(suite.get("skipped", 0))
    passed = total - failed - skipped
    if total == 0:
        print("unit: no test ran")
        return 1
    print(f"unit: {passed} passed, {failed} failed" + (f", {skipped} skipped" if skipped else ""))
    return 0 if status == 0 and failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
