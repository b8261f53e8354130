# Case datasheet

## 4. Electrical characteristics

Text before the table.

<!-- electrical table begin -->
old table
<!-- electrical table end -->

Text after the table.
