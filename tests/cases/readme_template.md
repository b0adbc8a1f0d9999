# lane

Text before the results, with a [link](doc/datasheet.rst).

<!-- results-start -->
old results
<!-- results-end -->

Text between the blocks | with a pipe.

<!-- oppoint-start -->
<!-- oppoint-end -->

<!-- flow-start -->
old flow
<!-- flow-end -->

<!-- verdict-start -->
<!-- verdict-end -->

<!-- plots-start -->
<!-- plots-end -->

Text after the blocks.
