# Study

Text before.

<!-- wire-study table begin -->
old table
<!-- wire-study table end -->

Text after.
