# Flow report cases

The files in this folder are hand-written test cases for
nowsem_meas/flow_report.py, not output of the flow. Each holds only the
lines that the reader looks for, with figures chosen so that every test
has a known answer: 2 routing violations in the last detail-routing
iteration, and the slacks and counts given in timing_checks.txt and
final_metrics.json. tests/test_flow_report.py copies them into a
temporary folder laid out as the flow's work folder, because the reader
takes that folder as its argument.

| Case file | Laid out as |
|---|---|
| route_log.txt | logs/sky130hd/nowsem_capture/base/5_2_route.log |
| final_metrics.json | logs/sky130hd/nowsem_capture/base/6_report.json |
| route_drc.txt | reports/sky130hd/nowsem_capture/base/5_route_drc.rpt |
| timing_checks.txt | reports/sky130hd/nowsem_capture/base/6_nowsem_checks.rpt |
