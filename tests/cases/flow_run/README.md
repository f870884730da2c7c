# Flow report cases

The files below this folder are hand-written test cases for
nowsem_meas/flow_report.py, not output of the flow. They are laid out
as the flow's work folder (logs/ and reports/ under the platform, the
design and the variant), because the reader takes that folder as its
argument. Each file holds only the lines the reader looks for, with
figures chosen so that every test has a known answer: 2 routing
violations in the last detail-routing iteration, and the slacks and
counts given in 6_nowsem_checks.rpt and 6_report.json.
