open_loops deck: the fixture's parts become the opened cell
.include open_loops_fixture.spice
.control
op
.endc
.end
