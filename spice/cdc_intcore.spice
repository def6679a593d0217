.subckt cdc_intcore VDDA VSSA VCM VREFP VREFN SVG SCP SOUT IBIAS SELP SELN S2ON S3ON S4SVG

* integrator, summing node at svg
XOTA VDDA VSSA VCM SVG SOUT IBIAS cdc_ota

* reference selector drives the far end of r
XS1 VREFP VREFN VCM rfar SELP SELN VDDA VSSA cdc_refsw
XR rfar rsum VSSA cdc_rint

* r into the common plate while s2 is closed, into svg during t2
XS4 rsum SCP SVG S4SVG VDDA VSSA cdc_steersw

* s2 senses the common plate, s3 resets c1
XS2 SVG SCP VCM S2ON VDDA VSSA cdc_tsw
XS3 SOUT SCP S3ON VDDA VSSA cdc_rstsw

.ends
