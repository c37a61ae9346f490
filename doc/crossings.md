# sprigclk crossings

<!-- results -->
<!-- end of results -->
