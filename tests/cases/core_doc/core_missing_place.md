# Core

<!-- table corners -->
<!-- end -->
<!-- table worst -->
<!-- end -->
<!-- table over -->
<!-- end -->
<!-- table vce -->
<!-- end -->
<!-- table margins -->
<!-- end -->
<!-- table least -->
<!-- end -->
<!-- table states -->
<!-- end -->
<!-- table montecarlo -->
<!-- end -->
