import pytest

from flow.run_flow import final_results, klayout_violations, router_violations

ROUTER_LOG = """[INFO DRT-0199]   Number of violations = {first}.
    Completing 100% with {second} violations.
[INFO DRT-0199]   Number of violations = {second}.
"""

DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <cells><cell><name>ldo_ctrl</name></cell></cells>
 <items>{items}</items>
</report-database>
"""

ITEM = "<item><category>'m1.1'</category><cell>ldo_ctrl</cell><values><value>box: (0,0;1,1)</value></values></item>"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("first, second", [(27, 0), (0, 3)])
def test_the_router_count_is_the_last_one(tmp_path, first, second):
    log = write(tmp_path, "route.log", ROUTER_LOG.format(first=first, second=second))
    assert router_violations(log) == second


def test_a_router_log_without_a_count_fails(tmp_path):
    with pytest.raises(SystemExit):
        router_violations(write(tmp_path, "route.log", "[INFO DRT-0195] Start detailed routing.\n"))


@pytest.mark.parametrize("count", [0, 2])
def test_klayout_items_are_counted(tmp_path, count):
    database = write(tmp_path, "drc.lyrdb", DATABASE.format(items=ITEM * count))
    assert klayout_violations(database) == count


@pytest.mark.parametrize("text", [DATABASE.format(items=ITEM)[:150], "<report/>\n", ""])
def test_a_garbled_klayout_report_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        klayout_violations(write(tmp_path, "drc.lyrdb", text))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        klayout_violations(str(tmp_path / "absent.lyrdb"))
    with pytest.raises(SystemExit):
        router_violations(str(tmp_path / "absent.log"))


def test_final_results_are_read(tmp_path):
    log = write(tmp_path, "final.log", "flow_result setup_slack_ns -0.2500\n"
                                      "flow_result hold_slack_ns 0.1052\nflow_result antenna_nets 3\n")
    assert final_results(log) == (-0.25, 0.1052, 3)


@pytest.mark.parametrize("text", [
    "flow_result setup_slack_ns 0.4\nflow_result antenna_nets 0\n",
    "flow_result setup_slack_ns 0.4\nflow_result hold_slack_ns 1e+30\nflow_result antenna_nets 0\n",
    "flow_result setup_slack_ns 0.4\nflow_result hold_slack_ns 0.1\nflow_result antenna_nets none\n",
])
def test_missing_or_unconstrained_results_fail(tmp_path, text):
    with pytest.raises(SystemExit):
        final_results(write(tmp_path, "final.log", text))
