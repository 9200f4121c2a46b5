# Test page

Text above.

<!-- generated: igura.datasheet characteristics -->
<!-- end generated -->

Text between.

<!-- generated: igura.datasheet rows -->
stale line
<!-- end generated -->

<!-- generated: igura.datasheet logic Registers -->
<!-- end generated -->

Text below.

<!-- generated: igura.datasheet figures wake idle_mw active_mw bias_settle_ns -->
<!-- end generated -->
