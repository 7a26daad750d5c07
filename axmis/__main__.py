from axmis.cli import main

raise SystemExit(main())
