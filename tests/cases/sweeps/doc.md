# Sweeps

Text before.

<!-- temperature sweep begin -->
old temperature table
<!-- temperature sweep end -->

Text between.

<!-- N sweep begin -->
old N table
<!-- N sweep end -->

Text after.
