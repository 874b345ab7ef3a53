import json

import pytest

from kazrc import flowreport

CORNERS = ("slow", "fast")

STA = """slack slow setup 1.269679
slack slow hold 0.412073
slack fast setup 1.802729
slack fast hold 0.169590
electrical 0
sta finished
"""

DRC_HEAD = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>calsar</top-cell>
 <categories><category><name>li.1</name></category></categories>
 <cells><cell><name>calsar</name></cell></cells>
 <items>
"""
DRC_ITEM = "  <item><category>li.1</category><cell>calsar</cell><values><value>box: (0,0;1,1)</value></values></item>\n"
DRC_TAIL = " </items>\n</report-database>\n"


# STA
def test_slack_by_corner_and_check():
    slack, electrical = flowreport.read_sta(STA, CORNERS)
    assert slack["slow", "setup"] == pytest.approx(1.269679)
    assert slack["fast", "hold"] == pytest.approx(0.169590)
    assert electrical == 0


def test_worst_is_the_least_in_either_order():
    for fast_setup, fast_hold in ((0.5, 0.9), (2.0, -0.1)):
        slack = {("slow", "setup"): 1.0, ("slow", "hold"): 0.3,
                 ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold}
        assert flowreport.worst(slack, "setup") == min(1.0, fast_setup)
        assert flowreport.worst(slack, "hold") == min(0.3, fast_hold)


def test_negative_slack_is_kept():
    slack, _ = flowreport.read_sta(STA.replace("hold 0.169590", "hold -0.021"), CORNERS)
    assert flowreport.worst(slack, "hold") == pytest.approx(-0.021)


@pytest.mark.parametrize("text", [
    "",
    STA.replace("sta finished\n", ""),
    STA.replace("slack fast hold 0.169590\n", ""),
    STA.replace("electrical 0\n", ""),
    STA.replace("1.802729", "nan"),
    STA.replace("1.802729", "INF"),
    STA.replace("1.802729", "met"),
    STA.replace("slack slow setup", "slack typical setup"),
    STA + "slack slow hold 0.5\n",
    STA.replace("electrical 0", "electrical -1"),
])
def test_garbled_sta_raises(text):
    with pytest.raises(ValueError):
        flowreport.read_sta(text, CORNERS)


# ROUTING AND DRC
def test_route_violations_from_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flowreport.read_route_violations(path) == 3


@pytest.mark.parametrize("content", ["", "{", json.dumps({"other": 0}),
                                     json.dumps({"detailedroute__route__drc_errors": "0"}),
                                     json.dumps({"detailedroute__route__drc_errors": -2})])
def test_garbled_route_metrics_raise(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(ValueError):
        flowreport.read_route_violations(path)
    with pytest.raises(ValueError):
        flowreport.read_route_violations(tmp_path / "missing.json")


def test_antenna_count_is_the_last_check():
    log = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
           "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 1 pin violations.\n")
    assert flowreport.read_antenna_violations(log) == 1
    with pytest.raises(ValueError):
        flowreport.read_antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_items_are_counted(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    for count in (0, 2):
        path.write_text(DRC_HEAD + DRC_ITEM * count + DRC_TAIL)
        assert flowreport.count_drc_items(path) == count


@pytest.mark.parametrize("content", ["", DRC_HEAD, DRC_HEAD.replace(" <items>\n", "") + "</report-database>\n",
                                     "<other><items></items><categories/></other>"])
def test_garbled_drc_report_raises(tmp_path, content):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(content)
    with pytest.raises(ValueError):
        flowreport.count_drc_items(path)
